* Card whose body lies in a base subcircuit

.subckt sky130_test__called r0 r1 b
.param w = 0.35 l = 5 mult = 1.0
xc0 r0 r1 b parasitic_po w = {w} l = {l}
Xsky130_test__called r0 r1 b sky130_test__called__base w = {w} l = {l} mult = {mult}
.ends sky130_test__called

.subckt sky130_test__called__base r1 r2 b
+ w=1 l=1 mult=1
.param rsheet = 2000.0
rend r1 ra r = {rsheet/10}
rbody ra r2 r = {l*rsheet/w}
+ tc1 = -1.0e-3
+ tc2 = 2.0e-6
.ends sky130_test__called__base
