# Smallest devices with one finger in each leakage group
#
# Written by hand: the sizes of range_smallest.tcl with `leak {nf 1}`, the
# shortest and narrowest leakage fingers that the sizes allow. The layout
# tests draw it and check its row and thick-oxide region.

set vgs_pair {
    mtk {w 0.42 l 0.5 nf 1}
    mtn {w 0.42 l 0.5 nf 2}
    groups 1
    dummies 1
    leak {nf 1}
}
