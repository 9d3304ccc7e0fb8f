* MTN finger at a forced current

* The finger is diode-connected with its source and body on the rail, as in
* the characterisation's sweep. Run it with --at current=AMPS.
IF 0 g {current}
XDUT g g 0 0 mtn_finger

.control
set num_threads=1
op
let vgs = v(g)
print vgs
.endc
.end
