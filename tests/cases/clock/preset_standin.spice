* Stand-in clock generator for the preset bench's tests
*
* Q is a bistable node, so that .nodeset picks its state. The phase outputs
* sit at the fractions of VDD given by p1on, p1off, p1bon and p1boff, and
* phase 2 mirrors phase 1. YQ, Y1 and Y2 only give the bench's other preset
* nodes somewhere to land.
.subckt clock_gen CLK P1 P1B P2 P2B PS PSB VDD VSS
RQ Q QS 1k
BQ QS VSS V = v(Q) > 1.65 ? 3.3 : 0
CQ Q VSS 1p
BP1 P1 VSS V = v(Q) > 1.65 ? {p1on}*v(VDD) : {p1off}*v(VDD)
BP1B P1B VSS V = v(Q) > 1.65 ? {p1bon}*v(VDD) : {p1boff}*v(VDD)
BP2 P2 VSS V = v(Q) > 1.65 ? {p1off}*v(VDD) : {p1on}*v(VDD)
BP2B P2B VSS V = v(Q) > 1.65 ? {p1boff}*v(VDD) : {p1bon}*v(VDD)
RPS PS VSS 1k
RYQ YQ VSS 1k
RY1 Y1 VSS 1k
RY2 Y2 VSS 1k
RPSB PSB VDD 1k
.ends
