# Largest devices, four MTK groups
#
# One of the four sizes beside the starting sizes that doc/vgs_pair.md lists
# for the generator's range. The layout tests draw it and check its
# thick-oxide region.

set vgs_pair {
    mtk {w 10.0 l 20.0 nf 8}
    mtn {w 10.0 l 20.0 nf 64}
    groups 4
    dummies 2
}
