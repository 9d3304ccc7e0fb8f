* A run that prints a value that is not a number
*
* Test input of the deck runner, which must refuse the run.

VSUPPLY top 0 1.0
RLOAD top 0 1k

.control
set num_threads=1
op
echo "current = high"
.endc
.end
