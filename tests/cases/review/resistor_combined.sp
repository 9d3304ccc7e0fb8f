* res_xhigh_po over temperature, combined library
*
* A 0.35 by 100 um resistor at 0.1 V, so that its voltage coefficient stays
* small. Compare with resistor_ngspice.sp, the same resistor in the kit's
* other library.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

VBODY top 0 0.1
XBODY top 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=100

.control
set num_threads=1
foreach temperature -40 27 125
  option temp=$temperature
  op
  let kohm = -0.1 / i(VBODY) / 1e3
  echo "r_kohm at $temperature C = $&kohm"
end
.endc
.end
