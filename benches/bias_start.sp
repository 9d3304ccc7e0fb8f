* Beta-multiplier start-up from a supply ramp

* The supply rises from 0 to VDD in {ramp} (10 us or 1 ms), and the run
* lasts 3 ms. t90_us is the time from the start of the ramp until the IK
* output last crosses 90 % of its value at the end of the run, and 999 when
* the bias ends with less than 1 nA. The last crossing is taken, because a
* spike of displacement current while the supply rises can cross 90 % long
* before the loop runs.
.param ramp=10u
VDD vdd 0 PWL(0 0 {ramp} {vdd})
XBIAS vdd 0 ik in ia beta_bias
VK ik lk 0
VLK lk 0 0.9
VN in ln 0
VLN ln 0 0.5
VA ia la 0
VLA la 0 1.2

.control
set num_threads=1
* Gear integration, because the trapezoidal rule rang by 8 % from step to
* step on the IK current of the cascoded cell at a 1 us step
option method=gear
tran 1u 3m
let final = i(VK)[length(i(VK)) - 1]
let t90_us = 999
if final gt 1n
  meas tran t90 when i(VK)=0.9*final cross=last
  let t90_us = t90 * 1e6
end
print t90_us
.endc
.end
