* A run that prints nan as a value
*
* Test input of the deck runner, which must refuse the run, because Tcl
* reads nan as a double.

VSUPPLY top 0 1.0
RLOAD top 0 1k

.control
set num_threads=1
op
echo "current = nan"
.endc
.end
