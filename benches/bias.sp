* Beta-multiplier bias current at the corner

* The bias starts from a 10 us supply ramp and settles for 1 ms. IK and IN
* feed the diode-connected MTK and MTN of a copy of the pair, and IA the
* amplifier's input side (1.2 V). benches/bias_post.tcl turns the IK
* current into I_B and the node voltages into the voltage across each
* device.
VDD vdd 0 PWL(0 0 10u {vdd})
XBIAS vdd 0 ik in ia beta_bias
XPAIR dk dk 0 dn dn 0 0 vgs_pair
VK ik dk 0
VN in dn 0
VA ia la 0
VLA la 0 1.2

.control
set num_threads=1
* Gear integration, because the trapezoidal rule rang by 8 % from step to
* step on the IK current of the cascoded cell at a 1 us step
option method=gear
tran 1u 1m
meas tran ik_a avg i(VK) from=900u to=1m
meas tran in_a avg i(VN) from=900u to=1m
meas tran ia_a avg i(VA) from=900u to=1m
meas tran idd_a avg i(VDD) from=900u to=1m
meas tran vdd_v avg v(vdd) from=900u to=1m
meas tran ik_v avg v(ik) from=900u to=1m
meas tran in_v avg v(in) from=900u to=1m
meas tran ia_v avg v(ia) from=900u to=1m
meas tran vp_v avg v(xbias.vp) from=900u to=1m
meas tran vpc_v avg v(xbias.vpc) from=900u to=1m
meas tran vn_v avg v(xbias.vn) from=900u to=1m
meas tran vnc_v avg v(xbias.vnc) from=900u to=1m
meas tran vr_v avg v(xbias.vr) from=900u to=1m
meas tran b1_v avg v(xbias.b1) from=900u to=1m
meas tran b2_v avg v(xbias.b2) from=900u to=1m
meas tran a3_v avg v(xbias.a3) from=900u to=1m
meas tran a4_v avg v(xbias.a4) from=900u to=1m
meas tran ak_v avg v(xbias.ak) from=900u to=1m
meas tran an_v avg v(xbias.an) from=900u to=1m
meas tran aa_v avg v(xbias.aa) from=900u to=1m
.endc
.end
