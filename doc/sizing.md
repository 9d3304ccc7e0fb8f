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
current, 18.2 mV at tt and 27 C against 39.7 mV for the earlier MTK of two
2/20 um fingers, so the bias's supply dependence, its prediction error and
the resistor's drift all reach the output less than half as strongly.

The ratio S_TN/S_TK is then found at every corner under both laws, where
the slope of Delta V_GS = V_GS,K - V_GS,N vanishes at 42.5 C, by bisection
in ln ratio. These ten optima span 204.7 to 292.8. For any ratio the solver
predicts the box TC of Delta V_GS over -40 to 125 C, (max - min) over
Delta V_GS at 27 C and 165 C, in each of the ten cases, and it draws the one
ratio that minimises the worst of the ten, by a scan in ln ratio and a
golden-section search. MTN's finger width follows from that ratio on the
5 nm grid. A sizing whose worst box TC under the flat law exceeds the tc
row's bound is refused. The worst under the drifting law is printed and
written beside it.

Each V_GS comes from the fitted model at the device's current density plus
the sweep's own residual against the model (see "Offset of the zero-TC
prediction" below), taken at each characterised temperature and carried
between them along a cubic spline through those V_GS values, with one
cubic over each pair of end intervals (not-a-knot). Splining the fitted
parameters instead, or taking a cubic through the four nearest
temperatures, left a ripple of about 1.5 uV/K in the slope of Delta V_GS
between the 15 C steps, because the fitted n, V_TH and I_spec of
neighbouring temperatures trade against each other while V_GS itself is
smooth. Near the zero slope that ripple is as large as the slope, so the
count of the curve's turns could not be read from the model before.

The models are binned in width, and a finger of 2.47 um has a V_GS that
differs from a 2 um finger at the same current density by 0.6 to 1.4 mV
over temperature. `lasvo solve` therefore checks that MTK and MTN were
characterised within 0.5 % of the widths they draw. Where they were not, it
characterises and fits every corner again at the new widths, up to six
rounds. `design/char.tcl` takes both widths from `design/solved.tcl`, so
that a fresh `make` starts at the committed widths and needs one round.

### Junction leakage and the leakage dummy

MTN's drain junctions leak into DN and lift Delta V_GS at the hot end. At
the earlier length of 4 um, 48 fingers of 10.93 um leaked 1.6 nA at 125 C,
1.3 to 1.5 % of the pair current, and gave the flat law's curve a second
turn (see "Attempts at the zero-TC placement"). The characterisation
therefore sweeps one gated finger of each device with its drain and source
on one node and its gate and body on VSS, from 0 to 1.5 V at every
temperature, and the fit keeps the current of one junction half (half of a
shared 0.29 um column) against the node voltage, linear in the voltage and
along the spline in temperature in its logarithm. The sweep runs at
ngspice's default gmin, as every bench does, so 1 pA per volt of each
junction's current is gmin's. That is the whole of it at 27 C and about
3 % at 125 C. `tests/leakage.test` holds the simulated finger to a hand
calculation from the kit's junction parameters (68.45 pA for a finger at
1.0 V and 125 C, 96 % through the bottom area, with gmin set to 1e-18 in
that deck).

The pair can carry a leakage dummy on DK: two groups of gated MTN-sized
fingers, one at each end of the row, with every column on DK, so that it
leaks as MTN's drains do while carrying no channel current. The solver
takes the dummy's leakage at V_GS,K out of MTK's current and sizes the
count as the fewest fingers for which the curve of each law, at every
corner's own ratio, has one turn and still leaves it by at least 3 uV/K
at 125 C (`leak.slope` in `design/targets.tcl`). A turn counts only where
the slope passes 0.2 uV/K on both sides, since the spline of the fits
still wiggles the slope by up to about 0.1 uV/K where the current density
crosses a row of the residual table. Both laws must pass because the
zerotc bench judges each law at its own ratio with MTN's current scaled
by the drawn ratio over it, so MTN's leakage share differs between the
laws (see the attempts below). With MTN at 1 um the count is none.

The solver writes each corner's junction leakage at 125 C at the drawn
ratio under the flat law, on DK (MTK's four drain halves and the dummy) and
on DN (MTN's 48 drain halves), with its shift of Delta V_GS, into
`design/solved.tcl`:

| Corner | DK (nA) | DN (nA) | Shift of Delta V_GS (mV) | Flat law: turns, clear of the turn at 125 C (uV/K) | Drifting law: turns, clear (uV/K) |
|---|---|---|---|---|---|
| tt | 0.048 | 0.932 | +0.353 | 1, 36.7 | 1, 34.5 |
| ss_cold | 0.048 | 0.937 | +0.410 | 1, 44.3 | 1, 39.8 |
| ff_hot | 0.048 | 0.929 | +0.296 | 1, 29.3 | 1, 30.0 |
| sf_cold | 0.048 | 0.923 | +0.293 | 1, 26.1 | 1, 27.7 |
| fs_hot | 0.048 | 0.941 | +0.413 | 1, 47.0 | 1, 42.0 |

The residual difference is DK's leakage less DN's, -0.88 to -0.89 nA at
every corner, which lifts Delta V_GS by 0.29 to 0.41 mV at 125 C. It bends
each curve upwards at the hot end, away from its single turn.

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

From `make all` (`bin/lasvo solve` after a fresh characterisation and
fit) at commit d7deb91 on 2026-12-25. The solve started from MTN's earlier
width and length and needed three rounds to settle at the widths below.

| Quantity | Value |
|---|---|
| MTK | 4 fingers of 6.04/20 um |
| MTN | 48 fingers of 6.075/1 um |
| Leakage dummy | none |
| S_TN/S_TK drawn | 241.39 |
| Worst predicted box TC, flat law | 46.9 ppm/C (fs_hot) |
| Worst predicted box TC, drifting law | 47.9 ppm/C (sf_cold) |
| C1 | 26 units (896 fF) |
| C2 | 12 units and 1 trim unit (423 fF) |
| Trim step | 1.032 % of C1 |
| Output at tt, 27 C, code 8 | 1.0017 V |
| K, R | 4, 2.21 MOhm in 3 segments of `res_xhigh_po` 0.35/100 um |
| M1, M2 | 5 and 20 fingers of `nfet_g5v0d10v5` 2/8 um |
| Core current at tt, 27 C, mirror | 24.65 nA, 4 |

| Corner | Zero-TC ratio, flat | Zero-TC ratio, drifting | Box TC at 241.39, flat (ppm/C) | Box TC at 241.39, drifting (ppm/C) | I_pair at the corner (nA) | Delta V_GS (mV) | Change for a factor e of I_pair (mV) | Highest inversion coefficient of MTK | Trim code needed | Recharge margin |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 277.02 | 219.52 | 35.0 | 32.1 | 98.6 | 436.6 | 18.25 | 0.256 | 7.82 | 3.66 |
| ss_cold | 289.72 | 229.39 | 45.0 | 25.0 | 68.5 | 439.5 | 14.13 | 0.223 | 7.13 | 2.52 |
| ff_hot | 261.51 | 206.79 | 22.1 | 44.5 | 142.6 | 435.9 | 23.33 | 0.299 | 7.99 | 5.30 |
| sf_cold | 258.95 | 204.72 | 19.8 | 47.9 | 92.1 | 426.3 | 14.18 | 0.300 | 10.36 | 3.50 |
| fs_hot | 292.79 | 232.01 | 46.9 | 23.1 | 104.3 | 447.1 | 22.02 | 0.222 | 5.36 | 3.78 |

I_pair, Delta V_GS and its change are at the corner's own temperature and
supply. The drifting law moves each optimum to about 0.79 times the flat
one. The spread of the flat optima over the corners, 259 to 293, comes
from the bias, whose temperature law bends with the supply. MTN runs at
0.34 nA/um at tt and 27 C, inside its fit window, where at 4 um it ran
below it.

The trim step of 1.032 % lies inside the targets' 0.85 to 1.05 %, but
above the plan's proposal of about 0.95 % of C1 (`planned:case:trim_reach`).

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

From `signoff run signoff/sc_vref.toml` (signoff 1.6c) at commit d7deb91
on 2026-12-25, on the extracted pair, with the predicted figure in
parentheses:

| Corner | error_c (C) | error_drift_c (C) | tc_ppm, simulated (predicted) | tc_drift_ppm, simulated (predicted) |
|---|---|---|---|---|
| tt | 0.99 | 0.76 | 35.1 (35.0) | 32.1 (32.1) |
| ss_cold | 0.66 | 0.39 | 45.1 (45.0) | 24.9 (25.0) |
| ff_hot | 1.61 | 1.12 | 22.1 (22.1) | 44.4 (44.5) |
| sf_cold | 0.49 | 0.44 | 19.8 (19.8) | 47.8 (47.9) |
| fs_hot | 0.45 | 0.66 | 47.0 (46.9) | 23.1 (23.1) |

Both laws place their zero slope within 1.61 C of 42.5 C at every corner,
and the predicted box TC agrees with the extracted pair within 0.1 ppm/C
in all ten cases. The row `zero_tc_placement` holds. The box TC at the
drawn ratio is worse than with MTN at 4 um (worst 47.0 against 42.4 ppm/C
under the flat law, 47.8 against 41.9 ppm/C under the drifting law),
because the drains' leakage no longer turns the hot end of the flat law's
curve back up at the drawn ratio. Both stay within the own rows' 100 ppm/C.

## Attempts at the zero-TC placement

| Attempt | Commit | What changed | error_c at tt, ss_cold, ff_hot, sf_cold, fs_hot (C) | error_drift_c (C) | Worst box TC, flat and drifting (ppm/C) |
|---|---|---|---|---|---|
| 1 | 598e5e8 | MTK in weak inversion, MTN 48 x 10.93/4 um, no dummy | 999 at all five | 1.2, 2.4, 6.2, 0.1, 2.4 | 42.4, 41.9 |
| 2 | none, a working tree before d7deb91 | leakage dummy of 2 x 9 fingers (40 halves) on DK, MTN 48 x 11.3/4 um | 4.2, 3.6, 3.3, 0.5, 5.4 | 999 at all five | 45.6, 41.5 |
| 3 | d7deb91 | MTN at 1 um, 48 x 6.075/1 um, the solver's dummy count none | 0.99, 0.66, 1.61, 0.49, 0.45 | 0.76, 0.39, 1.12, 0.44, 0.66 | 47.0, 47.8 |

Attempt 1 is the run of the extracted pair of commit 598e5e8 by `signoff
run`. Its flat law's curve turned twice at every corner, first at 33 to
44 C and again at 54 to 98 C, because MTN's drains leaked 1.3 to 1.5 % of
the pair current at 125 C.

Attempt 2 was run outside CI in a scratch copy of the working tree before
commit d7deb91, with MTN at 4 um, where the solver, then judging the flat
law alone, took 40 halves. Its
`signoff run` extracted the dummy wrongly: Magic gives one gated finger
whose drain and source share DK the whole node's thin diffusion as its
source (65.5 um2 and 463.6 um of perimeter) on top of every finger's own
drain half. That is 1.5 times the drawn area, and through the model's
perimeter rule, which takes one gate width off a source's perimeter, about
450 um of sidewall that the layout does not have. At 125 C the extracted
dummy leaked 2.9 nA against about 1.4 nA drawn. The figures of the table
are from the zerotc bench run on that extracted pair with each dummy
finger's source set to its drain's area and perimeter, as drawn. The
flat law then placed its zero slope at every corner, but the drifting
law's curve turned twice at every corner, a minimum near 45 C and a
maximum near 80 C at tt. The bench judges the flat law at about 1.1 times
the drawn ratio and the drifting law at about 0.9 times, so MTN's
leakage share under the drifting law is about 20 % smaller than under the
flat one. A dummy large enough to turn the flat law's hot end down turns
the drifting law's hot end down as well. The solver's scan of the counts
under both laws, in the same copy, found none that leaves both curves one
turn at every corner: the flat law at ss_cold needed 40 halves, while the
drifting law at ff_hot and sf_cold turned twice from 24 halves. At 2 um
the scan also found none.

Attempt 3 draws MTN at 1 um. Its fingers are 6.075 um wide against
11.3 um, so its 48 drain halves leak 0.93 nA at 125 C, and at its own
density (0.34 nA/um at tt and 27 C, four times that of 4 um) the pair's
curves bend enough that the leakage no longer adds a turn under either
law. The solver's scan stops at no dummy. The cell shrinks from 5955 to
2282 um2.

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

From `lasvo review ratio_sensitivity` on 2026-12-25 in a scratch copy of
commit d7deb91, with the deck as committed beside this section (one core
for each corner), simulated:

| Law and ratio at tt | Zero slope at 0.99 times (C) | At 1.00 times (C) | At 1.01 times (C) | Change for +1 % of ratio (C) |
|---|---|---|---|---|
| Drifting, predicted 219.52 | 47.7 | 43.2 | 38.9 | -4.42 |
| Drifting, drawn 241.39 | 6.1 | 1.9 | -2.2 | -4.14 |
| Flat, drawn 241.39 | 106.2 | 104.3 | 102.3 | -1.98 |
| Flat, predicted 277.02 | 50.8 | 43.5 | 36.1 | -7.36 |

With MTN at 1 um the zero slope moves 4.4 C for 1 % of ratio under the
drifting law at tt, against 20.6 C with MTN at 4 um, and 7.4 C under the
flat law, which had no single zero slope before. The same decks, written
for the other corners with `tclsh tests/cases/review/ratio_sensitivity.tcl
CORNER` and run in the same copy, gave:

| Corner | Change for a factor e of I_pair (mV) | Drifting law about its predicted ratio (C per +1 %) | Flat law about its predicted ratio (C per +1 %) | Flat law about the drawn ratio (C per +1 %) |
|---|---|---|---|---|
| tt | 18.24 | -4.42 | -7.36 | -1.98 |
| ss_cold | 14.11 | -4.26 | -6.90 | -1.42 |
| ff_hot | 23.33 | -4.47 | -8.22 | -3.87 |
| sf_cold | 14.18 | -4.76 | -9.08 | -4.50 |
| fs_hot | 22.01 | -4.07 | -6.37 | -1.34 |

`tests/ratio.test` runs the tt deck and holds it to the model: the change
per factor e within 1 %, the changes per % within 30 %, every zero slope
within 3 C and the box TCs within 0.5 ppm/C. The bare schematic pair of
the deck, without junctions, places the zero slope of each law at its
predicted ratio at tt within 0.2 C of the pair with them, since MTN's
drains now leak under 1 % of its current at 125 C. At the drawn ratio the
flat law's zero slope lies beyond the sweep, at 104.3 C with the junctions
and 144.8 C without, so a schematic run over temperature still needs them.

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
