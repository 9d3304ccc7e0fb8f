# Three MTK groups, MTN narrower than MTK
#
# One of the four sizes beside the starting sizes that doc/vgs_pair.md lists
# for the generator's range. The layout tests draw it and check its
# thick-oxide region.

set vgs_pair {
    mtk {w 3.0 l 1.0 nf 3}
    mtn {w 0.5 l 2.0 nf 6}
    groups 3
    dummies 1
}
