* Clock generator from a preset divider state

* The supply is up from the start and Q is preset to {state} times the
* supply, with CLK low, so that the slave latch holds that state. The delay
* stages' outputs are preset to match, as in the preset bench. Run it with
* --at state=0 and --at state=1.
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 50u 20n 20n 49.98u 100u)
XDUT clk p1 p1b p2 p2b ps psb vdd 0 clock_gen
CP1 p1 0 100f
CP1B p1b 0 100f
CP2 p2 0 100f
CP2B p2b 0 100f
CPS ps 0 100f
CPSB psb 0 100f
.nodeset v(xdut.q)={state*vdd} v(xdut.yq)={state*vdd} v(xdut.y1)={(1-state)*vdd} v(xdut.y2)={state*vdd}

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
