* Clock generator phase from a preset divider state

* Two copies, preset to each value of the state node Q. CLK starts low, so
* that the slave latch holds the state at the operating point and the first
* rising edge comes one whole period after the start. The outputs of the
* three delay stages are preset with Q, because with Q alone the operating
* point can fall back to gmin stepping, which drops the preset.
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 100u 20n 20n 49.98u 100u)
XHIGH clk h1 h1b h2 h2b hs hsb vdd 0 clock_gen
XLOW clk l1 l1b l2 l2b ls lsb vdd 0 clock_gen
.nodeset v(xhigh.q)={vdd} v(xhigh.yq)={vdd} v(xhigh.y1)=0 v(xhigh.y2)={vdd}
.nodeset v(xlow.q)=0 v(xlow.yq)=0 v(xlow.y1)={vdd} v(xlow.y2)=0

.control
set num_threads=1
op

* Name the phase that each copy is in: 1, 2, or 0 for neither
let high = v(vdd) * 0.9
let low = v(vdd) * 0.1
let phase_high = 1 * (v(h1) gt high & v(h1b) lt low & v(h2) lt low & v(h2b) gt high) + 2 * (v(h2) gt high & v(h2b) lt low & v(h1) lt low & v(h1b) gt high)
let phase_low = 1 * (v(l1) gt high & v(l1b) lt low & v(l2) lt low & v(l2b) gt high) + 2 * (v(l2) gt high & v(l2b) lt low & v(l1) lt low & v(l1b) gt high)
print phase_high phase_low
.endc
.end
