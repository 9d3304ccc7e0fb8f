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
set pair {
    current 100e-9
    mtk {l 20.0 nf 4 inversion 0.3}
    mtn {l 4.0 nf 48}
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
# output to about 150 nA. The start-up couples X to VDD through a MIM
# capacitor, so that the injector pulls the PMOS gates down while the bias
# is off, and the sense device, a copy of M1, discharges X once it runs.
# The model names the resistor whose card gives the drifting law.
set bias {
    core 25e-9
    k {4 8}
    inversion 0.2
    amplifier 150e-9
    resistor {w 0.35 l 100.0}
    model sky130_fd_pr__res_xhigh_po_0p35
    startup {cap {w 10.0 l 10.0} sense {nf 2} inject {w 0.42 l 0.5}}
    dummies 1
}
