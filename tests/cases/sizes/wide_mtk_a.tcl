# Weak-inversion MTK, 64 MTN fingers of 8.75 um
#
# Sizes near those of the solver with MTK in weak inversion: few long MTK
# fingers beside a row of many wide MTN fingers.

set vgs_pair {
    mtk {w 7.0 l 20.0 nf 4}
    mtn {w 8.75 l 4.0 nf 64}
    groups 2
    dummies 1
}
