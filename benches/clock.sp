* Clock generator from a supply ramp

* Supply, clock and switch-gate loads
VDD vdd 0 PWL(0 0 10u {vdd})
VCLK clk 0 PULSE(0 {vdd} 50u 20n 20n 49.98u 100u)
XDUT clk p1 p1b p2 p2b ps psb vdd 0 clock_gen
CP1 p1 0 100f
CP1B p1b 0 100f
CP2 p2 0 100f
CP2B p2b 0 100f
CPS ps 0 100f
CPSB psb 0 100f

* The divider's latches are bistable, and at the default tolerance ngspice
* can step from one state to the other between two time points.
.options method=gear reltol=1e-5

.control
set num_threads=1
option numdgt=12
tran 100n 1.05m
set wr_singlescale
set wr_vecnames
wrdata clock_wave.txt v(vdd) v(clk) v(p1) v(p1b) v(p2) v(p2b) v(ps) v(psb) i(vdd)
.endc
.end
