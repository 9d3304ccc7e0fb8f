# Sizes file that sets another name
set pair {mtk {w 2.0 l 20.0 nf 2} mtn {w 2.0 l 4.0 nf 20} groups 2 dummies 1}
