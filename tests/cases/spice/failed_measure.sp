* A measure that cannot be met: the ramp never reaches 2 V
*
* Test input of the deck runner, which must refuse the run.

VRAMP ramp 0 PWL(0 0 1m 1.0)
RLOAD ramp 0 1k

.control
set num_threads=1
tran 10u 1m
meas tran rise_time WHEN v(ramp)=2.0
echo "peak = 1.0"
.endc
.end
