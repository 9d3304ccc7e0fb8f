# Sizes file that tries to run a command
exec touch /tmp/lasvo-sizes-should-not-exist
set vgs_pair {mtk {w 2.0 l 20.0 nf 2} mtn {w 2.0 l 4.0 nf 20} groups 2 dummies 1}
