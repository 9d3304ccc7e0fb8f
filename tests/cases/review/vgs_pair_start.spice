* Sensing pair at the starting sizes, hand-written
*
* The review decks load this copy, so that they keep the sizes that the
* review ran. The reference's netlist/vgs_pair.spice follows the solver.
*
* MTK is two fingers of 2/20 in nfet_g5v0d10v5, MTN twenty fingers of 2/4 in
* nfet_01v8, so S_TN/S_TK = 50. One MTN-sized dummy finger closes each end of
* the row. Its gate and outer side sit on VSS, and its inner side is the end
* group's source.

.subckt vgs_pair DK GK SK DN GN SN VSS

* MTK
XK1 DK GK SK VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20
XK2 DK GK SK VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20

* MTN
XN1 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XN2 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XN3 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XN4 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XN5 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XN6 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XN7 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XN8 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XN9 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XN10 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XN11 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XN12 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XN13 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XN14 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XN15 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XN16 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XN17 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XN18 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XN19 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XN20 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=2 L=4

* Dummies
XD1 SN VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XD2 SN VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4

.ends
