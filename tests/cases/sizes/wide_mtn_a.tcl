# MTN fingers of 14.1 um near the solver's sizes
#
# 48 MTN fingers of about 14 um at L = 4 um, as the solver now asks for,
# beside a weak-inversion MTK. The layout tests draw it and check its
# thick-oxide region.

set vgs_pair {
    mtk {w 7.3 l 20.0 nf 4}
    mtn {w 14.1 l 4.0 nf 48}
    groups 2
    dummies 1
}
