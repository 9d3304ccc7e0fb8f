* res_xhigh_po over temperature, libs.tech/ngspice library
*
* The same 0.35 by 100 um resistor as in resistor_combined.sp, at 0.1 V. This
* library holds a generic cell and a cell drawn for 0.35 um, which differ in
* value at 27 C but drift by the same fraction over temperature.

.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt

VGENERIC generic 0 0.1
XGENERIC generic 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=100
VNARROW narrow 0 0.1
XNARROW narrow 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100

.control
set num_threads=1
foreach temperature -40 27 125
  option temp=$temperature
  op
  let generic_kohm = -0.1 / i(VGENERIC) / 1e3
  let narrow_kohm = -0.1 / i(VNARROW) / 1e3
  echo "r_generic_kohm at $temperature C = $&generic_kohm"
  echo "r_0p35_kohm at $temperature C = $&narrow_kohm"
end
.endc
.end
