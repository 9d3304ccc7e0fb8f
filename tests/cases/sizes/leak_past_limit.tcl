# Starting sizes with one leakage finger past the limit
#
# Written by hand for the sizes tests, which expect it to be refused with
# the file named.

set vgs_pair {
    mtk {w 2.0 l 20.0 nf 2}
    mtn {w 2.0 l 4.0 nf 20}
    groups 2
    dummies 1
    leak {nf 33}
}
