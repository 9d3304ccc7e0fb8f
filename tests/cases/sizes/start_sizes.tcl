# Starting sizes of the sensing pair, a second sizing for the tests
#
# These follow the plan's sizing facts at 100 nA in each device. MTK is two
# fingers of 2/20 and MTN twenty fingers of 2/4, so S_TN/S_TK is
# (20 x 2/4) / (2 x 2/20) = 50. Written by hand; `lasvo solve` writes
# design/solved.tcl and never reads or changes this file. The layout and
# sizes tests draw and check it beside the solved sizing.

set vgs_pair {
    mtk {w 2.0 l 20.0 nf 2}
    mtn {w 2.0 l 4.0 nf 20}
    groups 2
    dummies 1
}
