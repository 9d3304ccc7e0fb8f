# Devices of the characterisation
#
# MTK and MTN are one finger at the drawn size of the sensing pair, and
# both take their finger width from design/solved.tcl, because the models
# are binned in width and the solver sets it. The bias
# devices are one finger at the lengths planned for the beta multiplier: an
# NMOS pair of 8 um and a PMOS mirror of 20 um, the longest in the models.
# MTK and MTN carry the junctions of a finger of vgs_pair, whose shared
# 0.29 um diffusion columns give each finger a drain and a source 0.145 um
# long. At 125 C the drain's leakage of MTN takes about 0.8 % of its
# current.
# Every device is diode-connected with its source and body on the rail, as
# MTK and MTN are in the reference, and swept in V_GS (V_SG for the PMOS)
# from 0 V to its stop. bias_nb is the bias NMOS with its source 0.1 V
# above its body, because M2 of the beta multiplier sits on the resistor
# with its body on VSS, and the thick NMOS raises V_GS by about 0.47 V for
# each volt of V_SB.
#
# The window is the subthreshold region in nA per um of width, where the
# local slope of ln I_D against V_GS is flat within a few per cent at every
# temperature. Its bottom, above the junction leakage, is where the fit
# starts. The PMOS of 20 um reaches moderate inversion near 1 nA/um, so its
# window is lower. MTN at 1 um runs near 0.34 nA/um at tt and 27 C, at the
# bottom of its window, and below it at the cold end. Its floor, 0.05
# nA/um, is the least density that the solver may use. Below the
# window V_GS rests on the sweep's residual against the fit, which is tabled
# from the floor to the top, so the sweep itself sets V_GS there, drain
# term included, as it does for the diode-connected MTN of the pair. The residual is the largest RMS error of V_GS, in mV, that
# the fit accepts at any temperature, and reproduce the largest error of the
# fitted laws against the sweep at the levels below. The PMOS mirror's V_SG
# sets only the headroom, so its bounds are looser: 15 mV is under 1 % of
# the 2.0 V supply.

set devices {
    mtk    {model sky130_fd_pr__nfet_g5v0d10v5 type n w solved l 20.0 stop 3.0
            window {0.3 3.0} top 1500 residual 3.0 reproduce 5.0 junction 0.145}
    mtn    {model sky130_fd_pr__nfet_01v8 type n w solved l 1.0 stop 1.8
            window {0.3 3.0} floor 0.05 top 500 residual 3.0 reproduce 5.0 junction 0.145}
    bias_n {model sky130_fd_pr__nfet_g5v0d10v5 type n w 2.0 l 8.0 stop 3.0
            window {0.3 3.0} top 500 residual 3.0 reproduce 5.0}
    bias_nb {model sky130_fd_pr__nfet_g5v0d10v5 type n w 2.0 l 8.0 stop 3.0 vsb 0.1
            window {0.3 3.0} top 500 residual 3.0 reproduce 5.0}
    bias_p {model sky130_fd_pr__pfet_g5v0d10v5 type p w 2.0 l 20.0 stop 3.0
            window {0.02 0.2} top 1500 residual 10.0 reproduce 15.0}
}

# Gate sweep step, in V
set step 0.005

# Junction leakage of one finger of each device, with drain and source
# both on the swept node and gate and body on the rail, so that no channel
# current flows. The finger carries the device's junction on each side, two
# halves of a shared 0.29 um column, as the leakage dummy of vgs_pair draws
# them. The sweep reaches past the highest V_GS of MTK, the node of the
# dummy.
set leakage {
    devices {mtk mtn}
    stop 1.5
    step 0.05
}

# Temperatures, in C
set temperatures {start -40 stop 125 step 15}

# The bias resistor's unit segment, at a small voltage to keep the voltage
# coefficient out
set resistor {model sky130_fd_pr__res_xhigh_po w 0.35 l 100.0 volts 0.1}

# The MIM units of the capacitor array: C1, C2 and C_SPL from 4 um units,
# the trim from 2 um units
set capacitors {
    unit {model sky130_fd_pr__cap_mim_m3_1 w 4.0 l 4.0}
    trim {model sky130_fd_pr__cap_mim_m3_1 w 2.0 l 2.0}
}

# Fit bounds
#
# The fitted model is checked at the levels, in nA/um. A temperature law is
# refused when its
# RMS residual over the temperatures exceeds its bound: V_TH in mV, n as a
# number, the specific current and R in per cent. Each bound alone moves
# V_GS by at most about 3 mV near the operating point.
set fit {
    levels {10 100 1000}
    law {vth 3.0 n 0.03 ispec 6.0 r 0.5}
}
