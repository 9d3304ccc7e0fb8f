# Weak-inversion MTK, widest fingers of both devices
#
# Sizes near those of the solver with MTK in weak inversion, with MTN at the
# generator's greatest finger width and count.

set vgs_pair {
    mtk {w 9.5 l 20.0 nf 4}
    mtn {w 10.0 l 4.0 nf 64}
    groups 2
    dummies 1
}
