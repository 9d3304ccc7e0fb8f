# Weak-inversion MTK, 48 MTN fingers and two dummies
#
# Sizes near those of the solver with MTK in weak inversion, with fewer MTN
# fingers and two dummy fingers at each end of the row.

set vgs_pair {
    mtk {w 6.0 l 20.0 nf 4}
    mtn {w 9.0 l 4.0 nf 48}
    groups 2
    dummies 2
}
