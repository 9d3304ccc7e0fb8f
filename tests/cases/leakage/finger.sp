* Junction leakage of one gated nfet_01v8 finger

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

VNODE node 0 1.0
XFINGER node 0 node 0 sky130_fd_pr__nfet_01v8 W=10.93 L=4.0 AD=1.58485 AS=1.58485 PD=11.22 PS=11.22

.control
set num_threads=1

* ngspice puts gmin across each junction, which at its default of 1e-12 S
* adds 2 pA to the finger at 1 V, 3 % of it at 125 C and 300 times the
* junctions at 27 C. It is lowered to 1e-18 S, which leaves 2e-18 A.
option gmin=1e-18

foreach temperature 125 27
  option temp=$temperature
  op
  let leak = -i(VNODE)
  echo "leak_a at $temperature C = $&leak"
end

* Print the source area as scaled by the kit's option
let area = @m.xfinger.msky130_fd_pr__nfet_01v8[as]
echo "as_m2 = $&area"
.endc
.end
