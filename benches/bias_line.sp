* Bias currents at three supplies

* Three copies of the bias start from 10 us ramps to 2.0, 3.3 and 5.0 V and
* settle for 1 ms. IK and IN feed the diode-connected MTK and MTN of a copy
* of the pair, so that each output sees its own gate voltage, and IA the
* amplifier's input side (1.2 V). benches/bias_line_post.tcl turns the
* currents into the supply dependence of each output and the match of IN
* to IK.
VDD2V0 vdd2v0 0 PWL(0 0 10u 2.0)
XBIAS2V0 vdd2v0 0 ik2v0 in2v0 ia2v0 beta_bias
XPAIR2V0 dk2v0 dk2v0 0 dn2v0 dn2v0 0 0 vgs_pair
VK2V0 ik2v0 dk2v0 0
VN2V0 in2v0 dn2v0 0
VA2V0 ia2v0 la2v0 0
VLA2V0 la2v0 0 1.2

VDD3V3 vdd3v3 0 PWL(0 0 10u 3.3)
XBIAS3V3 vdd3v3 0 ik3v3 in3v3 ia3v3 beta_bias
XPAIR3V3 dk3v3 dk3v3 0 dn3v3 dn3v3 0 0 vgs_pair
VK3V3 ik3v3 dk3v3 0
VN3V3 in3v3 dn3v3 0
VA3V3 ia3v3 la3v3 0
VLA3V3 la3v3 0 1.2

VDD5V0 vdd5v0 0 PWL(0 0 10u 5.0)
XBIAS5V0 vdd5v0 0 ik5v0 in5v0 ia5v0 beta_bias
XPAIR5V0 dk5v0 dk5v0 0 dn5v0 dn5v0 0 0 vgs_pair
VK5V0 ik5v0 dk5v0 0
VN5V0 in5v0 dn5v0 0
VA5V0 ia5v0 la5v0 0
VLA5V0 la5v0 0 1.2

.control
set num_threads=1
* Gear integration, because the trapezoidal rule rang by 8 % from step to
* step on the IK current of the cascoded cell at a 1 us step
option method=gear
tran 1u 1m
meas tran ik_2v0 avg i(VK2V0) from=900u to=1m
meas tran in_2v0 avg i(VN2V0) from=900u to=1m
meas tran ia_2v0 avg i(VA2V0) from=900u to=1m
meas tran ik_3v3 avg i(VK3V3) from=900u to=1m
meas tran in_3v3 avg i(VN3V3) from=900u to=1m
meas tran ia_3v3 avg i(VA3V3) from=900u to=1m
meas tran ik_5v0 avg i(VK5V0) from=900u to=1m
meas tran in_5v0 avg i(VN5V0) from=900u to=1m
meas tran ia_5v0 avg i(VA5V0) from=900u to=1m
.endc
.end
