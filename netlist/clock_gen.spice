* Clock generator, hand-written
*
* Every device is a g5v0d10v5 device. CLK is divided by two, so phase 1 and
* phase 2 each last one clock period, and the sampling phase is the second
* half of phase 2. Q high is phase 1.

* Logic gates
.subckt clk_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends

.subckt clk_nand A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XPB Y B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XNA Y A M VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XNB M B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends

.subckt clk_tg A Y N P VDD VSS
XN A N Y VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XP A P Y VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
.ends

* Input stage for the 20 ns edges of CLK
.subckt clk_input A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2
.ends

* Output driver for a 100 fF switch gate
.subckt clk_driver A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends

* Delay: Y rises late after A falls, and falls at once after A rises
*
* S is charged through five 17 um PMOS in series, whose channels are also its
* load. Only the NMOS XMR watches S, and the pull-up of YB is off while S
* rises, so the slow edge draws no crowbar current. YB floats high for the
* delay alone, and XB with XG latches it low once Y starts to rise. XSY then
* stops the charge, so the chain never charges further than the delay needs,
* and XFY empties S, so that no node floats at the operating point.
.subckt clk_delay A Y VDD VSS
XAP AB A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XAN AB A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XS XT A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XSY X0 Y XT VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XL1 X1 VSS X0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=17
XL2 X2 VSS X1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=17
XL3 X3 VSS X2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=17
XL4 X4 VSS X3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=17
XL5 S VSS X4 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=17
XF S A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XFY S Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XR YB AB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMR YB S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XB YB Y Z VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XG Z AB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XYP Y YB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XYN Y YB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends

.subckt clock_gen CLK P1 P1B P2 P2B PS PSB VDD VSS

* Input buffer
XI1 CLK CLKA VDD VSS clk_input
XI2 CLKA CLKU VDD VSS clk_inv
XI3 CLKU CLKB VDD VSS clk_inv

* Divider by two, master and slave with static feedback, toggling on the
* rising edge of CLK
XTM1 D M1 CLKB CLKU VDD VSS clk_tg
XIM1 M1 M2 VDD VSS clk_inv
XIM2 M2 M3 VDD VSS clk_inv
XTM2 M3 M1 CLKU CLKB VDD VSS clk_tg
XTS1 M2 QN CLKU CLKB VDD VSS clk_tg
XIS1 QN Q VDD VSS clk_inv
XIS2 Q S3 VDD VSS clk_inv
XTS2 S3 QN CLKB CLKU VDD VSS clk_tg
XID Q D VDD VSS clk_inv

* Late end of phase 2, so that S6 opens first
XDQ D YQ VDD VSS clk_delay
XIE YQ E2 VDD VSS clk_inv

* Non-overlap: each phase waits for the other's delayed end
XN1 Q Y2 P1N VDD VSS clk_nand
XIP1 P1N P1I VDD VSS clk_inv
XN2 E2 Y1 P2N VDD VSS clk_nand
XIP2 P2N P2I VDD VSS clk_inv
XD1 P1I Y1 VDD VSS clk_delay
XD2 P2I Y2 VDD VSS clk_delay

* Sampling phase, ended by the undelayed CLK
XNS P2I CLKB PSN VDD VSS clk_nand
XIPS PSN PSI VDD VSS clk_inv

* Output drivers
XO1 P1N P1 VDD VSS clk_driver
XO2 P1I P1B VDD VSS clk_driver
XO3 P2N P2 VDD VSS clk_driver
XO4 P2I P2B VDD VSS clk_driver
XO5 PSN PS VDD VSS clk_driver
XO6 PSI PSB VDD VSS clk_driver

.ends
