* Delta V_GS of the sized pair at one process corner
*
* Both devices of the pair at the starting sizes are diode-connected and
* fed with a constant 100 nA at 27 C. The deck loads the tt section; the other corners
* were run by changing it to ss, ff, sf and fs.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include vgs_pair_start.spice

XPAIR dk dk 0 dn dn 0 0 vgs_pair
IMTK 0 dk dc 100n
IMTN 0 dn dc 100n

.control
set num_threads=1
option temp=27
op
let delta_mv = (v(dk) - v(dn)) * 1000
echo "dvgs_mv = $&delta_mv"
.endc
.end
