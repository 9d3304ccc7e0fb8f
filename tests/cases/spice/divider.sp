* A resistive divider from 1.0 V, checked by hand: 0.25 V at the tap
*
* Test input of the deck runner. It loads the kit's combined library through
* PDK_ROOT and includes a netlist by a relative path, so that both kinds of
* path are resolved.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include divider_cell.spice

VSUPPLY top 0 1.0
XDIV top tap 0 divider

.control
set num_threads=1
op
let tap = v(tap)
echo "tap_v = $&tap"
.endc
.end
