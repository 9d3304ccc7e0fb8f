# Narrow MTK beside wide MTN, two dummies
#
# One of the four sizes beside the starting sizes that doc/vgs_pair.md lists
# for the generator's range. The layout tests draw it and check its
# thick-oxide region.

set vgs_pair {
    mtk {w 0.42 l 20.0 nf 4}
    mtn {w 10.0 l 0.5 nf 8}
    groups 2
    dummies 2
}
