* Resistor cards of the modelcard tests

.include "cards/called.spice"
.INCLUDE cards/chain.spice

* Card with its body on continuation lines
.subckt sky130_test__continued r0 r1 b
+
+ w=1 l=1
.param rsheet = 2000.0
+ rbody = {l*rsheet/w}
rbody r0 r1 r = {rbody}
* Comment between the continuations
+ tc1 = -2.5e-3
+
+ tc2 = 4.0e-6
.ends sky130_test__continued

* Card with neither a body nor a call
.subckt sky130_test__empty r0 r1 b
.param rsheet = 2000.0
rend r0 r1 r = {rsheet}
+ tc1 = -4.3e-4 tc2 = -1.3e-5
.ends sky130_test__empty
