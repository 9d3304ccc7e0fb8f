* A deck that names the kit by an absolute path
*
* Test input of the deck runner, which must refuse it before ngspice runs.

.lib /nokit/libs.tech/combined/sky130.lib.spice tt

VSUPPLY top 0 1.0
RLOAD top 0 1k

.control
op
.endc
.end
