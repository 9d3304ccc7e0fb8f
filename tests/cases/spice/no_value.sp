* A run that prints no value
*
* Test input of the deck runner, which must refuse the run.

VSUPPLY top 0 1.0
RLOAD top 0 1k

.control
set num_threads=1
op
.endc
.end
