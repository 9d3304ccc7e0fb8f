* Chains of calls: four cards to the body, and five

.subckt sky130_test__chain5 r0 r1 b
x5 r0 r1 b sky130_test__chain4
.ends sky130_test__chain5

.subckt sky130_test__chain4 r0 r1 b
x4 r0 r1 b sky130_test__chain3
.ends sky130_test__chain4

.subckt sky130_test__chain3 r0 r1 b
x3 r0 r1 b sky130_test__chain2
.ends sky130_test__chain3

.subckt sky130_test__chain2 r0 r1 b
x2 r0 r1 b sky130_test__chain1
.ends sky130_test__chain2

.subckt sky130_test__chain1 r0 r1 b
rbody r0 r1 r = 1e6 tc1 = 1.5e-4 tc2 = -3.0e-7
.ends sky130_test__chain1
