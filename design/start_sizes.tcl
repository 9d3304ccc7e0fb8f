# Starting sizes of the sensing pair
#
# These follow the plan's sizing facts at 100 nA in each device. MTK is two
# fingers of 2/20 and MTN twenty fingers of 2/4, so S_TN/S_TK is
# (20 x 2/4) / (2 x 2/20) = 50. `lasvo solve` replaces them.

set vgs_pair {
    mtk {w 2.0 l 20.0 nf 2}
    mtn {w 2.0 l 4.0 nf 20}
    groups 2
    dummies 1
}
