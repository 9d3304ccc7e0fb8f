# Smallest devices, one MTK group
#
# One of the four sizes beside the starting sizes that doc/vgs_pair.md lists
# for the generator's range. The layout tests draw it and check its
# thick-oxide region.

set vgs_pair {
    mtk {w 0.42 l 0.5 nf 1}
    mtn {w 0.42 l 0.5 nf 2}
    groups 1
    dummies 1
}
