* Start-up settling against the run's own last value
*
* VREF rises towards 1.0 V with a 20 ms time constant and the run ends at
* 20 ms, as in the startup bench of the plan. Measured against its own last
* value, the output settles at about 19.7 ms and passes a 20 ms limit while
* it is still 37 % low. The startup bench must fail this case.

VSUPPLY supply 0 PWL(0 0 100u 1.0)
RFILTER supply vref 20Meg
CFILTER vref 0 1n

.control
set num_threads=1
tran 10u 20m

* Settle time against the last value of the run
let final = vref[length(vref) - 1]
let band = 0.01 * final
let deviation = abs(vref - final)
meas tran settle_own WHEN deviation=band CROSS=LAST
print final
.endc
.end
