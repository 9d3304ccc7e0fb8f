# Narrowest MTK beside the widest MTN
#
# One MTK group of 0.42 um fingers in a row 20 um high, set by the MTN
# fingers. The layout tests draw it and check its thick-oxide region.

set vgs_pair {
    mtk {w 0.42 l 20.0 nf 2}
    mtn {w 20.0 l 0.5 nf 4}
    groups 1
    dummies 1
}
