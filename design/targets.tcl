# Targets of the reference
#
# The output is 1.0 V at tt and 27 C with the trim at code 8, and the zero
# slope of the output sits at 42.5 C, the middle of -40 to 125 C. The
# external clock runs at 10 kHz and each phase lasts one clock period.

set output 1.0
set zero_tc 42.5
set clock 10e3

# Sensing pair
#
# The solver sets the width of MTK's fingers so that its inversion
# coefficient stays at or below 0.3 at the highest pair current of every
# corner under both resistor laws, which keeps Delta V_GS near its
# weak-inversion sensitivity to the pair current. MTN's finger width then
# follows from the ratio. Lengths must match the characterised devices.
#
# MTN's drain junctions leak over 1 % of its current at 125 C, which lifts
# the output at the hot end. A dummy of gated MTN fingers on MTK's node
# leaks as they do, and the solver takes the fewest fingers that leave the
# curve of each resistor law one turn at every corner's own ratio, which it
# still leaves by at least leak.slope uV/K at 125 C.
set pair {
    current 100e-9
    mtk {l 20.0 nf 4 inversion 0.3}
    mtn {l 1.0 nf 48}
    leak {slope 3.0}
    groups 2
    dummies 1
}

# Capacitor array
#
# C1, C2 and C_SPL are whole numbers of the unit, the trim is binary in trim
# units. The trim step must lie within 0.85 to 1.05 % of C1, so that codes 0
# to 15 cover the corner spread of Delta V_GS (about 3.9 % each way) and
# leave room for mismatch. C2 may add up to c2_trim trim units to its units,
# to land code 8 nearer the output. C_p is the parasitic at C1's input
# plate, and the recharge of C1 with all trim on must take at most a fifth
# of a phase.
set capacitors {
    unit unit
    trim trim
    bits 4
    code 8
    step {0.85 1.05}
    c2_trim 3
    parasitic 0.2e-12
    recharge 5
}

# Beta-multiplier bias
#
# The core runs at about 25 nA, set by K and a whole number of resistor
# segments. K is at least 4, so that a millivolt of offset in the pair moves
# the current by little against U_T ln K. M1 gets enough fingers to stay at
# or below a fifth of its specific current. The mirror multiplies the core
# current by a whole number to about the pair current, and the amplifier's
# output to about 150 nA. The model names the resistor whose card gives the
# drifting law.
#
# Low-voltage cascodes hold every drain of the core, the mirror and the
# outputs away from the supply. Their gates come from resistors of the
# core's unit segment in the core's own branches, whose drop I R is given
# here in U_T at the typical corner: n is the drop from the NMOS cascodes'
# gate to M1's gate, which leaves M1 and M2 about drop / n_w of drain
# voltage, and p the drop from the mirror's gate to the PMOS cascodes' gate,
# which sets the mirror's source-drain voltage. M1C has m1 fingers and M2C
# K times as many. The solver refuses a sizing that leaves less than
# headroom volts across a cascode at any corner from 2.0 to 5.0 V. Schematic
# runs outside CI on 2026-12-25, with the outputs
# into 0.9, 0.5 and 1.2 V, gave 0.41 to 0.57 %/V of supply dependence and
# IN within 0.1 % of IK at the five corners with 8 and 18 segments (5.6 and
# 12.6 U_T), against 1.1 to 1.3 %/V and 0.28 % with 10 and 8 segments, and
# 1.7 to 2.2 %/V and 0.42 % with 6 and 6.
#
# The start-up couples X to VDD through a MIM capacitor, so that the
# injector pulls the PMOS gates down while the bias is off, and the sense
# device, a copy of M1, discharges X once it runs. The injector has a long
# channel, because a 0.42/0.5 um one leaked about 2.5 % of the core current
# out of VP at ff and 125 C, more at a higher supply.
set bias {
    core 25e-9
    k {4 8}
    inversion 0.2
    amplifier 150e-9
    resistor {w 0.35 l 100.0}
    model sky130_fd_pr__res_xhigh_po_0p35
    cascode {n {w 2.0 l 2.0 m1 1 drop 5.5} p {w 2.0 l 20.0 drop 12.5} headroom 0.3}
    startup {cap {w 10.0 l 10.0} sense {nf 2} inject {w 2.0 l 8.0}}
    dummies 1
}
