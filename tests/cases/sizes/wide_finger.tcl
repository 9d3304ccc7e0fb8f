# Sizes file with an MTN finger 5 nm wider than the generator accepts
set vgs_pair {
    mtk {w 2.0 l 20.0 nf 2}
    mtn {w 20.005 l 4.0 nf 20}
    groups 2
    dummies 1
}
