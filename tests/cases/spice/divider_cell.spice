* Divider by four, included by divider.sp
.subckt divider TOP TAP BOTTOM
RHIGH TOP TAP 3k
RLOW TAP BOTTOM 1k
.ends
