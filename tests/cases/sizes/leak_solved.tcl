# Solved sizes with nine fingers in each leakage group
#
# Written by hand: the vgs_pair dict of design/solved.tcl at commit fdd031e
# with `leak {nf 9}` added. The count is an example, not the solver's. The
# layout tests draw it and check its row and thick-oxide region.

set vgs_pair {
    mtk {w 6.04 l 20.0 nf 4}
    mtn {w 10.93 l 4.0 nf 48}
    groups 2
    dummies 1
    leak {nf 9}
}
