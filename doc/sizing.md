# Sizing

`lasvo solve` turns the fits of [characterisation.md](characterisation.md)
and the hand-written targets of `design/targets.tcl` into the sizing of the
reference, `design/solved.tcl`. `lasvo netlist vgs_pair` then fills
`cells/vgs_pair.spice.in` from it, and `lasvo layout vgs_pair` draws the
pair from the same file, so that schematic and layout follow one sizing.
`make` runs characterise, fit, solve, netlist and layout in that order.
Both `design/solved.tcl` and `netlist/vgs_pair.spice` are generated and
marked so. Do not edit them; change the targets and run `make` again.

## Targets

| Target | Value |
|---|---|
| Output at tt, 27 C, trim code 8 | 1.0 V |
| Zero-slope temperature of the output | 42.5 C |
| External clock, one phase per period | 10 kHz |
| Current in each sensing device | about 100 nA |
| MTK | 4 fingers of 20 um length, width solved for an inversion coefficient of at most 0.3 |
| MTN | 48 fingers of 4 um length, width solved for the ratio |
| Capacitor units | 4 um MIM for C1, C2 and C_SPL, 2 um MIM for the trim |
| Trim | 4 bits of 1, 2, 4 and 8 trim units, step 0.85 to 1.05 % of C1 |
| Parasitic at C1's input plate | 0.2 pF |
| Bias core | about 25 nA, K of 4 or 8, M1 at or below a fifth of its specific current |
| Amplifier bias | about 150 nA |
| Box TC of Delta V_GS under the flat resistor | at most the tc row's 100 ppm/C, read from `signoff/sc_vref.limits.toml` |

## Bias current

The pair current comes from the beta multiplier of
[beta_bias.md](beta_bias.md). M1 is diode-connected, M2 has K times its
fingers and the resistor R in its source, and both bodies sit on VSS. Both
gates are at one voltage, so the core current I solves

    V_GS1(I / W1) = I R(T) + V_GS2(I / (K W1), V_SB = I R(T))

with V_GS from the fits of the bias NMOS: with its source on its body, and
with the source raised 0.1 V (taken linearly in V_SB). The cascodes hold M1
and M2 at one drain voltage, and M3, M4 and every output finger at one
source-drain voltage, so both branches and every output finger carry I and
the drain terms cancel. In weak inversion this is the law
I_B = m k T ln K / (q R) with m = n_w / (1 + b), where b is the body-effect
slope of V_GS, about 0.47 for the thick NMOS, so m is about 1.45. The solver
reports m(T) from the full solution, which adds moderate inversion. No
supply enters the law, so the supply table of each corner is flat, and the
`bias_line` bench measures what the cascodes leave (see
[beta_bias.md](beta_bias.md)).

K and the count of resistor segments are chosen for a core current nearest
25 nA, and the fewer segments where two choices come within 1 %. M1 gets
the fewest fingers that hold it at or below a fifth of its specific current
at tt and 27 C. The mirror ratio M is the whole number nearest 100 nA over
the core current.

The cascodes take their gates from two resistors of the core's segment in
the core's branches, RB from the NMOS cascode gate VNC down to M1's gate VN,
and RP from the mirror gate VP down to the PMOS cascode gate VPC. Their
drops I RB and I RP are whole numbers of segments, each the least that
reaches the drop of the bias targets in U_T at tt and 27 C, where one
segment drops m ln K / 3 U_T (0.70 U_T in the solved sizing). The targets
of 5.5 and 12.5 U_T give 8 and 18 segments. At every corner and at each
supply from 2.0 to 5.0 V, the solver bounds the least voltage across a
cascode from the fits (M2C between VPC and M2's drain, M4C between M4's
drain and VNC, and an output cascode into MTK's gate) and refuses a sizing
below the targets' 0.3 V. The bounds take the whole drop of each resistor
as the voltage of the device below it, so they err low: the solved sizing
gives at least 0.321 V (sf_cold at 2.0 V), and the schematic gives 0.418 V
across M2C at ss_cold and 2.0 V.

Every pair current is solved twice, under two laws of R(T). The flat law is
R(T) from the characterisation, which is flat because the combined library
drops the resistor's temperature coefficient and signoff simulates with that
library. The drifting law keeps R at 27 C and applies tc1 and tc2 of the
body of `sky130_fd_pr__res_xhigh_po_0p35` (the `model` of the bias targets),
read from the kit's `libs.tech/ngspice` library under `PDK_ROOT` by
`lasvo::modelcard` (-1.47e-3 per C and 2.7e-6 per C2 about 27 C). Silicon
is expected to follow the drifting law.

## Sensing pair

MTK is sized for weak inversion. Its inversion coefficient is
I_D / I_spec with the EKV specific current 2 n mu C_ox U_T^2 W/L, which the
fit gives as I_s (n_w / n_s)^2, because the fit's strong-inversion branch is
2 n_s U_T sqrt(I / I_s) and n is the weak-inversion slope factor n_w. The
solver takes the highest coefficient over every corner, both laws and
-40 to 125 C, and sets MTK's finger width on the 5 nm grid so that it is at
most 0.3. The highest lies at 125 C under the drifting law, 0.300 at
sf_cold with 162.5 nA and 0.299 at ff_hot with 162.4 nA. In weak inversion
Delta V_GS moves by about (n_K - n_N) U_T for each factor e of the pair
current, 17.6 mV at tt and 27 C against 39.7 mV for the earlier MTK of two
2/20 um fingers, so the bias's supply dependence, its prediction error and
the resistor's drift all reach the output less than half as strongly.

The ratio S_TN/S_TK is then found at every corner under both laws, where
the slope of Delta V_GS = V_GS,K - V_GS,N vanishes at 42.5 C, by bisection
in ln ratio. These ten optima span 94.5 to 130.2. For any ratio the solver
predicts the box TC of Delta V_GS over -40 to 125 C, (max - min) over
Delta V_GS at 27 C and 165 C, in each of the ten cases, and it draws the one
ratio that minimises the worst of the ten, by a scan in ln ratio and a
golden-section search. MTN's finger width follows from that ratio on the
5 nm grid. A sizing whose worst box TC under the flat law exceeds the tc
row's bound is refused. The worst under the drifting law is printed and
written beside it.

Each V_GS comes from the fitted model at the device's current density, with
the fitted parameters taken between the characterised temperatures by cubic
interpolation, plus the sweep's own residual against the model (see
"Offset of the zero-TC prediction" below).

The models are binned in width, and a finger of 2.47 um has a V_GS that
differs from a 2 um finger at the same current density by 0.6 to 1.4 mV
over temperature. `lasvo solve` therefore checks that MTK and MTN were
characterised within 0.5 % of the widths they draw. Where they were not, it
characterises and fits every corner again at the new widths, up to six
rounds. `design/char.tcl` takes both widths from `design/solved.tcl`, so
that a fresh `make` starts at the committed widths and needs one round.

## Capacitors and checks

C1 and C2 are chosen for 1.0 V at tt and 27 C with code 8:

    V_out = (C1 + code C_t) / C2 x Delta V_GS

C1 is the whole count of units that keeps the trim step C_t/C1 within 0.85
to 1.05 %, and C2 a whole count of units with up to three trim units added,
so that code 8 lands nearest 1.0 V. At every corner the solver then checks
that the code the corner needs lies within 0 to 15 (half a step beyond the
ends), that C1 with every trim unit on recharges within a fifth of a phase,

    (C1 + 15 C_t + C_p) Delta V_GS <= I_pair T_phase / 5

and that MTK and MTN carry a current density inside their fits over -40 to
125 C under both laws. For MTN that range starts at its floor of 0.05 nA/um
(see [characterisation.md](characterisation.md)). A sizing that breaks any
of these is refused with the rule and the corner, and `design/solved.tcl` is
left as it was.

Note that the trim step follows the plan's window of 0.85 to 1.05 % of C1,
not a step of at most 0.6 % of the output. A 0.6 % step needs C1 of 43
units and spans only -4.8 to +4.2 % with codes 0 to 15, which leaves about
1 % for mismatch at sf once the corner spread is taken, and the plan
rejected it for that reason.

## Solved sizing

From `bin/lasvo solve` at commit 598e5e8 on 2026-12-25. MTK and MTN were
characterised at the widths below, and the solve needed no further round.

| Quantity | Value |
|---|---|
| MTK | 4 fingers of 6.04/20 um |
| MTN | 48 fingers of 10.93/4 um |
| S_TN/S_TK drawn | 108.58 |
| Worst predicted box TC, flat law | 42.3 ppm/C (ss_cold) |
| Worst predicted box TC, drifting law | 42.1 ppm/C (ff_hot) |
| C1 | 29 units (999 fF) |
| C2 | 13 units and 3 trim units (476 fF) |
| Trim step | 0.926 % of C1 |
| Output at tt, 27 C, code 8 | 0.9981 V |
| K, R | 4, 2.21 MOhm in 3 segments of `res_xhigh_po` 0.35/100 um |
| M1, M2 | 5 and 20 fingers of `nfet_g5v0d10v5` 2/8 um |
| Core current at tt, 27 C, mirror | 24.65 nA, 4 |

| Corner | Zero-TC ratio, flat | Zero-TC ratio, drifting | Box TC at 108.58, flat (ppm/C) | Box TC at 108.58, drifting (ppm/C) | I_pair at the corner (nA) | Delta V_GS (mV) | Change for a factor e of I_pair (mV) | Highest inversion coefficient of MTK | Trim code needed | Recharge margin |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 124.47 | 100.24 | 31.8 | 27.2 | 98.6 | 442.4 | 17.63 | 0.256 | 8.22 | 3.33 |
| ss_cold | 130.18 | 104.59 | 42.3 | 17.3 | 68.5 | 445.8 | 13.74 | 0.223 | 7.33 | 2.30 |
| ff_hot | 117.47 | 94.54 | 18.0 | 42.1 | 142.6 | 440.0 | 21.99 | 0.299 | 8.84 | 4.85 |
| sf_cold | 119.41 | 95.95 | 22.5 | 38.7 | 92.1 | 429.8 | 13.78 | 0.300 | 11.64 | 3.20 |
| fs_hot | 128.48 | 103.28 | 38.1 | 20.4 | 104.3 | 454.6 | 20.69 | 0.222 | 5.09 | 3.43 |

I_pair, Delta V_GS and its change are at the corner's own temperature and
supply. The drifting law moves each optimum to about 0.80 times the flat
one. The spread of the flat optima over the corners, 117 to 130, comes from
the bias, whose temperature law bends with the supply.

## Zero-TC placement

The `zerotc` bench of `signoff/sc_vref.toml` is a command bench,
`benches/zerotc.tcl`, on the extracted `vgs_pair`. At each corner and for
each law it reads the corner's predicted ratio and its table of I_pair(T) at
the corner's supply from `design/solved.tcl`, and feeds five copies of the
pair from current sources that follow the table. MTN's current in each copy
is scaled by the drawn ratio over the ratio it stands for, 0.8, 0.9, 1.0,
1.1 and 1.25 times the prediction. One more copy of each law runs at the
drawn ratio for the box TC. Each temperature from -40 to 125 C in steps of
5 C is a fresh operating point, printed to twelve digits. A DC sweep of the
temperature was used before, and it moved Delta V_GS by up to 0.3 mV after
its first point. `lib/lasvo/zerotc.tcl` finds the zero slope where the slope
between neighbouring points changes sign once, or extends a least-squares
parabola beyond the sweep where it never does. Where it changes sign more
than once, the vertex of the parabola through the whole sweep counts only if
the parabola bends more than the points scatter about it. It gives 999 where
no zero slope lies within -100 to 200 C. The predicted ratio is placed on
the curve of zero-slope temperature against ratio, and the bench prints the
distance from 42.5 C as `error_c` (flat law, the specification's row
`zero_tc_placement`) and `error_drift_c` (drifting law, the own row
`zero_tc_placement_drift`), and the box TC at the drawn ratio as `tc_ppm`
and `tc_drift_ppm` (own rows `pair_tc` and `pair_tc_drift`).

From `signoff run signoff/sc_vref.toml` at commit 598e5e8 on 2026-12-25,
on the extracted pair:

| Corner | error_drift_c (C) | error_c (C) | tc_ppm, simulated (predicted) | tc_drift_ppm, simulated (predicted) |
|---|---|---|---|---|
| tt | 1.2 | 999 | 31.9 (31.8) | 27.1 (27.2) |
| ss_cold | 2.4 | 999 | 42.4 (42.3) | 17.2 (17.3) |
| ff_hot | 6.2 | 999 | 18.1 (18.0) | 41.9 (42.1) |
| sf_cold | 0.1 | 999 | 22.6 (22.5) | 38.6 (38.7) |
| fs_hot | 2.4 | 999 | 38.2 (38.1) | 20.2 (20.4) |

The predicted box TC agrees with the extracted pair within 0.21 ppm/C in all
ten cases, and the drifting law's zero slope lands within 6.2 C of 42.5 C.
The flat law's row `zero_tc_placement` is missed at all five corners and
stands in `signoff/pending`. Under the flat resistor the weak-inversion
pair's Delta V_GS bends little from -40 to 80 C. At tt and the predicted
ratio its slope stays within 3.1 uV/K of zero over that range and rises to
40 uV/K at 125 C, where the drains' junction leakage takes a growing share
of the current. Near 42.5 C its curvature lies between -0.09 and
0.00 uV/K2 over the corners (-0.035 uV/K2 at tt), against +0.03 to +0.10
uV/K2 under the drifting law. At the predicted ratio the curve of
every corner changes slope sign twice, first between 33 and 44 C and again
between 54 and 98 C, and its parabola over the whole sweep bends less than
the points scatter about it, so the finder gives 999 at all five corners.
The earlier sizing of commit 2aa1da7 had its flat-law zero slope placed at
ss_cold alone, 1.8 C from the target. At the drawn ratio the flat law's
curve at tt has a box TC of 31.9 ppm/C. Under the drifting law the zero
slope at tt moves about 21 C for 1 % of ratio about the predicted ratio
(see "Sensitivities" below).

## Sensitivities

The review deck "Zero-slope temperature of Delta V_GS against S_TN/S_TK at
tt" (`tests/cases/review/ratio_sensitivity.sp`) feeds the schematic pair
from the pair current table of tt under each law and takes a fresh
operating point every 5 C from -40 to 125 C, as the zerotc bench does.
MTN's current is scaled by the drawn ratio over the ratio that a case
stands for, at 0.99, 1.00 and 1.01 times the drawn ratio (108.58) and
times the law's predicted ratio (124.47 flat, 100.24 drifting). The deck
finds each zero slope by the rules of `lib/lasvo/zerotc.tcl` and prints
the shift for a step of 1 % down and up from the 1.00 case, and their
mean per % of ratio. It also prints the count of slope sign changes of
each case with the first and the last. The script
`tests/cases/review/ratio_sensitivity.tcl` writes the deck from
`design/solved.tcl`, `design/char.tcl` and `netlist/vgs_pair.spice`, so
run it again whenever the sizing changes. The model's figures come from
the solver's `dvgs` on the fits of `tests/cases/solve`, fed from the same
tables and sampled every 5 C for the same finder.

`netlist/vgs_pair.spice` gives its fingers no drain or source junctions,
so the deck adds those that the characterisation gives each finger (0.145
um of diffusion on either side, from `design/char.tcl`). The bare
schematic pair runs beside it at 1.00 times each ratio.

From `lasvo review ratio_sensitivity` on 2026-12-25, with the deck as
committed beside this section and the sizing of commit c6a0bcf (30 s on
one core), with the model's figure in parentheses:

| Law and ratio | Zero slope at 0.99 times (C) | At 1.00 times (C) | At 1.01 times (C) | Change for +1 % of ratio (C) |
|---|---|---|---|---|
| Drifting, predicted 100.24 | 65.6 (67.1) | 43.7 (42.5) | 24.4 (22.5) | -20.6 (-22.3) |
| Drifting, drawn 108.58 | -40.2 (-40.1) | -50.8 (-50.7) | -61.2 (-61.0) | -10.5 (-10.5) |
| Flat, drawn 108.58 | 114.1 (113.2) | 113.2 (112.1) | 112.3 (111.0) | -0.93 (-1.10) |
| Flat, predicted 124.47 | none (none) | none (none) | -33.8 (-33.8) | none |

Under the drifting law the zero slope at tt moves 20.6 C for 1 % of ratio
about the predicted ratio, +21.9 C for the step down and -19.3 C for the
step up (+24.6 and -20.1 C in the model). A secant over 10 % of ratio
gives far less, 6.7 C per % between 43.7 C at 100.24 and 111.1 C at 90.21
in the zerotc run above, because the zero-slope temperature levels off as
it nears 125 C. At the drawn ratio the drifting law's slope keeps one sign
from -40 to 125 C, and the figures are the vertex of the parabola through
the sweep, which the finder extends below -40 C.

Under the flat law at the drawn ratio the slope changes sign once, near
113 C, where the drains' junction leakage turns the curve up. That zero
moves 0.9 C for 1 % of ratio (1.1 C in the model). At the flat law's
predicted ratio the slope changes sign twice, at 40.7 and 81.9 C, and at
0.99 times at 13.8 and 88.8 C. The two turns close in as the ratio rises
and are gone at 1.01 times, where the slope keeps one sign and the finder
takes the parabola's vertex at -33.8 C, below the sweep. With two turns
the parabola bends less than the points scatter about it, so no zero slope
is defined at 0.99 and 1.00 times, and no change per % is given about the
flat law's predicted ratio. The lower turn, the one that would sit at
42.5 C, moves 26.9 C from 0.99 to 1.00 times.

The same run confirms at tt the box TCs and the slopes that "Zero-TC
placement" gives for the extracted pair.

| Figure at tt | Simulated | Model |
|---|---|---|
| Change of Delta V_GS for a factor e of I_pair at 27 C | 17.61 mV | 17.63 mV |
| Box TC at the drawn ratio, flat law | 31.9 ppm/C | 31.8 ppm/C |
| Box TC at the drawn ratio, drifting law | 27.1 ppm/C | 27.2 ppm/C |
| Largest slope from -40 to 80 C at the flat law's predicted ratio | 3.08 uV/K | 3.47 uV/K |
| Slope from 120 to 125 C at the flat law's predicted ratio | 39.8 uV/K | 37.5 uV/K |

The deck was also written for the other four corners with
`tclsh tests/cases/review/ratio_sensitivity.tcl CORNER`, which writes
`ratio_sensitivity_CORNER.sp` beside it, and run with
`lasvo review ratio_sensitivity_CORNER` in a scratch clone with the same
sizing on the same day. The change per factor e is taken at the corner's
own temperature and pair current, as in the table of the solved sizing.

| Corner | Change for a factor e of I_pair (mV) | Drifting law about its predicted ratio (C per +1 %) | Flat law about the drawn ratio (C per +1 %) |
|---|---|---|---|
| tt | 17.61 (17.63) | -20.6 (-22.3) | -0.93 (-1.10) |
| ss_cold | 13.73 (13.74) | -17.9 (-19.2) | -0.81 (-0.95) |
| ff_hot | 21.99 (21.99) | -30.5 (-16.2) | -1.33 (-1.40) |
| sf_cold | 13.77 (13.78) | -36.7 (-36.0) | -1.21 (-1.28) |
| fs_hot | 20.69 (20.69) | -16.0 (-14.3) | -1.01 (-0.91) |

The model's change per factor e agrees with the schematic pair within
0.1 % at every corner, and its change per % of ratio within 16 %, except
under the drifting law at ff_hot, where it gives about half the simulated
shift. `tests/ratio.test` holds the figures of tt to the model.

Without junctions the schematic pair departs from the fits and from the
extracted pair at the hot end. In the same run at tt the bare pair's
slope from 120 to 125 C at the flat law's predicted ratio is -5.6 uV/K
against 39.8 uV/K, its box TC at the drawn ratio is 39.0 and 19.3 ppm/C
under the flat and the drifting law against 31.9 and 27.1 ppm/C, and the
drifting law's curve at its predicted ratio turns at 44.4 and 112.1 C, so
that the finder places its zero slope at 62.2 C against 43.7 C. A
simulation of the schematic pair over temperature must add the junctions.

## Offset of the zero-TC prediction

With the earlier pair (MTK 2 x 2/20 um, MTN 12 x 2.145/4 um, commit
1cf4349) the prediction sat 4 to 12 C above the target at every corner.
Runs outside CI at tt, with the extracted pair, the schematic pair and one
finger of each device as characterised, all fed from the predicted currents
at the predicted ratio, showed the following.

| Attempt | Result |
|---|---|
| The bench's DC sweep of temperature against a fresh operating point at each temperature | Zero slope at 53.2 C against 52.5 C. The DC sweep jumps by up to 0.3 mV after its first point and can add slope sign changes, so the bench now takes fresh operating points, but this is not the offset. |
| Extracted pair against one characterised finger of each device | Delta V_GS within 0.03 mV from -40 to 125 C. The layout is not the cause. |
| Prediction against one characterised finger of each device | V_GS,K of the fitted model is 0.18 mV low at -15 C and 0.30 mV high at 125 C at the operating density, a residual of the fit that drifts by about 3 uV/K. Against the curvature of -0.4 uV/K2 that is about 8 C. This is the cause. |
| The sweep's residual against the model tabled at 10 densities a decade from the window's bottom (or the floor) to the top, linear in ln density and cubic in temperature, and added to V_GS | The prediction then matches the characterised fingers within 0.012 mV from -40 to 70 C and 0.06 mV at 120 C. |
| Junction leakage in the wide pair of the earlier weak-inversion sizing (MTN 48 fingers of about 14/4 um) | The extracted pair's Delta V_GS rose 0.7 mV from 85 to 125 C more than the characterised fingers without junctions, so MTK and MTN are now characterised with the drain and source junctions of a drawn finger. |

The sizing of commit 2aa1da7 was solved for a second target of 70 C in a
scratch copy outside CI (the drawn ratio, set by the box TC, stayed
112.05), and the zerotc bench was run with `signoff sim
signoff/sc_vref.toml zerotc --corner C` on that copy's extracted pair. The
error no longer grows with the target.

| Corner | error_drift_c at 42.5 C | error_drift_c at 70 C | error_c at 70 C |
|---|---|---|---|
| tt | 5.8 | 2.1 | 999 |
| ss_cold | 1.2 | 1.8 | 2.5 |
| ff_hot | 5.6 | 4.1 | 999 |
| sf_cold | 1.6 | 0.6 | 999 |
| fs_hot | 2.0 | 1.4 | 0.3 |

The first run at 70 C found a fault in the bench, which placed the drifting
law's ratio on the flat law's curve. The figures above and in the table of
the previous section come from the mended bench.

## Fits before and after tcllib

The fits solve their least squares with `math::linearalgebra` (the SVD of
the design matrix) in place of the normal equations, Cramer's rule, Gauss
elimination and two 3-by-3 determinants. Fitting the five corners of the
earlier sizing both ways gave these largest differences.

| Parameter | Largest relative difference | Largest absolute difference |
|---|---|---|
| n0 | 7.7e-7 | 1.6e-6 |
| n_t | 3.4e-5 | 1.2e-5 |
| vth0 | 9.6e-7 | 0.56 uV |
| k_t | 1.8e-5 | 3.8 uV |
| ispec0 | 1.7e-5 | 3.9e-12 A/um |
| n_w, n_s, V_TH and I_spec of each temperature | 6.1e-5 | 1.9 uV in V_TH |
| r0, tc1, tc2 | 2.1e-11 | 1.2e-10 ohm in r0 |

The worst V_GS error moved by at most 0.25 uV. Most of the difference comes
from the cost, which is now the sum of the squared residuals instead of a
difference of sums that cancelled. The SVD is slower, so `lasvo fit` runs
one tclsh for each corner, at most as many as there are cores (21 s for
five corners on 8 cores).

## Tests

`tests/solve.test` compares the ratio, C1/C2 and I_B at tt with hand
calculations from the fitted parameters written out in the test, checks
that the committed `design/solved.tcl` and `netlist/vgs_pair.spice` follow
from their inputs, and refuses a case just past each limit (trim reach,
recharge, current density, finger widths, the flat law's box TC).
`tests/laws.test` covers the model card reader, the limit reader, the
inversion coefficient, MTK's width, the worst and minimax of the box TC,
the resistor laws and the residual tables. `tests/zerotc.test` and the
solve-5 tests hold the zero-slope finder on a parabola with a vertex
computed by hand, on curves without a zero slope, on rippled curves with
several slope sign changes and on short or garbled sweeps.
`tests/sensitivity.test` draws and extracts the pair and compares the
predicted change of Delta V_GS for a factor e of the pair current at tt and
27 C with a simulation of the extracted pair at two currents.
`tests/ratio.test` runs the ratio_sensitivity deck in a scratch folder and
holds its change per factor e of pair current within 1 %, its changes per
% of ratio within 30 %, its zero-slope temperatures within 3 C and its box
TCs within 0.5 ppm/C of the model's at tt, and it refuses a figure that
is garbled, missing or without a zero slope.
`tests/bias.test` checks the interpolation of the pair current table, the
bias bench's post script on currents 10 % either side of the prediction,
on the voltages across the devices and on a missing or garbled log, and
the start-up time on a made-up current.
