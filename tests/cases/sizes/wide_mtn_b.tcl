# Widest MTN fingers, two dummies
#
# MTN at the generator's greatest finger width with 48 fingers, beside the
# widest MTK, and two dummy fingers at each end of the row. The layout tests
# draw it and check its thick-oxide region.

set vgs_pair {
    mtk {w 10.0 l 20.0 nf 4}
    mtn {w 20.0 l 4.0 nf 48}
    groups 2
    dummies 2
}
