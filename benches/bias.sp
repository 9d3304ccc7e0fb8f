* Beta-multiplier bias current at the corner

* The bias starts from a 10 us supply ramp and settles for 1 ms. Each
* output feeds the voltage of the load that it has in the reference: IK
* the MTK gate (0.9 V), IN the MTN gate (0.5 V) and IA the amplifier's input
* side (1.2 V). benches/bias_post.tcl turns the IK current into I_B.
VDD vdd 0 PWL(0 0 10u {vdd})
XBIAS vdd 0 ik in ia beta_bias
VK ik lk 0
VLK lk 0 0.9
VN in ln 0
VLN ln 0 0.5
VA ia la 0
VLA la 0 1.2

.control
set num_threads=1
tran 1u 1m
meas tran ik_a avg i(VK) from=900u to=1m
meas tran in_a avg i(VN) from=900u to=1m
meas tran ia_a avg i(VA) from=900u to=1m
meas tran idd_a avg i(VDD) from=900u to=1m
.endc
.end
