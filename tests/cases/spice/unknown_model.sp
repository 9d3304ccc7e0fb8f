* A device whose subcircuit is defined nowhere
*
* Test input of the deck runner, which must refuse the run.

VSUPPLY top 0 1.0
XBODY top 0 0 nosuchdevice w=1 l=1

.control
set num_threads=1
op
let current = -i(VSUPPLY)
echo "current = $&current"
.endc
.end
