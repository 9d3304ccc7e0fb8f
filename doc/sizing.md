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
| MTK | 2 fingers of 2/20 um, as drawn |
| MTN | 12 fingers of 4 um length, width solved |
| Capacitor units | 4 um MIM for C1, C2 and C_SPL, 2 um MIM for the trim |
| Trim | 4 bits of 1, 2, 4 and 8 trim units, step 0.85 to 1.05 % of C1 |
| Parasitic at C1's input plate | 0.2 pF |
| Bias core | about 25 nA, K of 4 or 8, M1 at or below a fifth of its specific current |
| Amplifier bias | about 150 nA |

## Method

The pair current comes from the beta multiplier of
[beta_bias.md](beta_bias.md). M1 is diode-connected, M2 has K times its
fingers and the resistor R in its source, and both bodies sit on VSS. Both
gates are at one voltage, so the core current I solves

    V_GS1(I / W1) = I R(T) + V_GS2(I / (K W1), V_SB = I R(T), V_DS2)

with V_GS from the fits of the bias NMOS: with its source on its body, with
the source raised 0.1 V (taken linearly in V_SB), and corrected for the
drain voltage by the output conductance of the drain sweeps. M4 feeds M1
with M3's current, corrected for their different drain voltages, and each
output copies M3 by the same rule into its load (0.9 V, the MTK gate, for
IK). In weak inversion this is the law I_B = m k T ln K / (q R) with
m = n_w / (1 + b), where b is the body-effect slope of V_GS, about 0.47 for
the thick NMOS, so m is about 1.45. The solver reports m(T) from the full
solution (1.53 to 1.60 at the corners), which adds moderate inversion and
the drain voltages. The current depends on the supply through the drain
voltages, so every prediction is made at the corner's supply.

K and the count of resistor segments are chosen for a core current nearest
25 nA, and the fewer segments where two choices come within 1 %. M1 gets
the fewest fingers that hold it at or below a fifth of its specific current
at tt and 27 C. The mirror ratio M is the whole number nearest 100 nA over
the core current.

The ratio S_TN/S_TK is found by bisection where the slope of
Delta V_GS = V_GS,K - V_GS,N vanishes at 42.5 C, with both devices fed by
I_pair(T). Each V_GS comes from the fitted model at the device's current
density, with the fitted parameters taken between the characterised
temperatures by cubic interpolation, because the zero slope is very
sensitive to them: at tt the zero-slope temperature moves by about 12 C for
1 % of ratio, and 15 C of the row corresponds to about 0.2 mV of error in
the change of Delta V_GS over -40 to 125 C. MTN's finger width is then
rounded to the 5 nm grid.

The models are binned in width, and a finger of 2.47 um has a V_GS that
differs from a 2 um finger at the same current density by 0.6 to 1.4 mV
over temperature. `lasvo solve` therefore checks that MTN was characterised
within 0.5 % of the width it draws. Where it was not, it characterises and
fits every corner again at the new width, up to four rounds. `design/char.tcl`
takes MTN's width from `design/solved.tcl`, so that a fresh `make` starts
at the committed width and needs one round.

C1 and C2 are chosen for 1.0 V at tt and 27 C with code 8:

    V_out = (C1 + code C_t) / C2 x Delta V_GS

C1 is the whole count of units that keeps the trim step C_t/C1 within 0.85
to 1.05 %, and C2 a whole count of units with up to three trim units added,
so that code 8 lands nearest 1.0 V. At every corner the solver then checks
that the code the corner needs lies within 0 to 15 (half a step beyond the
ends), that C1 with every trim unit on recharges within a fifth of a phase,

    (C1 + 15 C_t + C_p) Delta V_GS <= I_pair T_phase / 5

and that MTK and MTN carry a current density inside their fits over -40 to
125 C. A sizing that breaks any of these is refused with the rule and the
corner, and `design/solved.tcl` is left as it was.

Note that the trim step follows the plan's window of 0.85 to 1.05 % of C1,
not a step of at most 0.6 % of the output. A 0.6 % step needs C1 of 43
units and spans only -4.8 to +4.2 % with codes 0 to 15, which leaves about
1 % for mismatch at sf once the corner spread is taken, and the plan
rejected it for that reason.

## Solved sizing

From `bin/lasvo solve` at commit 75b5b14 on 2026-12-25. Rounds of
characterisation settled MTN at 2.145 um, where a fresh characterisation
gives the same sizing.

| Quantity | Value |
|---|---|
| S_TN/S_TK drawn | 32.17 (32.13 before rounding) |
| MTN | 12 fingers of 2.145/4 um |
| MTK | 2 fingers of 2/20 um |
| C1 | 26 units (896 fF) |
| C2 | 12 units and 1 trim unit (423 fF) |
| Trim step | 1.032 % of C1 |
| Output at tt, 27 C, code 8 | 1.0024 V |
| K, R | 4, 2.21 MOhm in 3 segments of `res_xhigh_po` 0.35/100 um |
| M1, M2 | 5 and 20 fingers of `nfet_g5v0d10v5` 2/8 um |
| Core current at tt, 27 C, mirror | 25.86 nA, 4 |

| Corner | Ratio for zero TC at 42.5 C | I_pair at the corner (nA) | I_B, one output finger (nA) | m | Delta V_GS (mV) | Trim code needed | Recharge margin |
|---|---|---|---|---|---|---|---|
| tt | 32.13 | 108.5 at 27 C, 3.3 V | 27.13 | 1.60 | 436.9 | 7.75 | 4.02 |
| ss_cold | 36.77 | 66.7 at -40 C, 2.0 V | 16.68 | 1.53 | 435.5 | 8.08 | 2.48 |
| ff_hot | 26.84 | 170.6 at 125 C, 5.0 V | 42.64 | 1.55 | 441.7 | 6.62 | 6.26 |
| sf_cold | 28.87 | 90.3 at -40 C, 2.0 V | 22.58 | 1.54 | 419.2 | 12.18 | 3.49 |
| fs_hot | 34.25 | 127.9 at 125 C, 5.0 V | 31.98 | 1.56 | 452.5 | 4.15 | 4.58 |

The recharge margin is I_pair T_phase / 5 over the charge that C1 needs,
so every corner has at least 2.5 times the charge it needs in a fifth of a
phase.

## Zero-TC placement

The `zerotc` bench of `signoff/sc_vref.toml` is a command bench,
`benches/zerotc.tcl`, on the extracted `vgs_pair`. At each corner it reads
the corner's predicted ratio and its table of I_pair(T) at the corner's
supply from `design/solved.tcl`, and feeds five copies of the pair from
current sources that follow the table. MTN's current in each copy is scaled by the drawn ratio over the
ratio it stands for, 0.8, 0.9, 1.0, 1.1 and 1.25 times the prediction. A DC
sweep from -40 to 125 C in steps of 5 C gives Delta V_GS of each copy.
`lib/lasvo/zerotc.tcl` finds the zero slope where the slope between
neighbouring points changes sign, or extends a least-squares parabola
beyond the sweep, and gives 999 where no zero slope lies within -100 to
200 C. The predicted ratio is placed on the curve of zero-slope temperature
against ratio, and the bench prints its distance from 42.5 C as `error_c`.

From `signoff run signoff/sc_vref.toml` at commit 75b5b14 on 2026-12-25, on
the extracted pair:

| Corner | Zero slope at the predicted ratio (C) | error_c (C) | Limit (C) |
|---|---|---|---|
| tt | 51.7 | 9.2 | 15 |
| ss_cold | 54.1 | 11.6 | 15 |
| ff_hot | 46.5 | 4.0 | 15 |
| sf_cold | 49.8 | 7.3 | 15 |
| fs_hot | 53.0 | 10.5 | 15 |

Every corner sits 4 to 12 C above the target, so most of the error is
common to all of them. In an earlier run of the same method (MTN at 2.21 um
and the plain bias law), the predicted Delta V_GS at tt lay 0.16 mV above the
extracted pair's at 5 C and 0.02 mV above it at 65 C, so the predicted
slope near 42.5 C was about 2.4 uV/K too low, which the curvature of about
-0.4 uV/K2 turns into a shift of about 6 C.

## Tests

`tests/solve.test` compares the ratio, C1/C2 and I_B at tt with hand
calculations from the fitted parameters written out in the test, checks
that the committed `design/solved.tcl` and `netlist/vgs_pair.spice` follow
from their inputs, refuses a case just past each limit (trim reach,
recharge, current density, MTN width) and tests the zero-slope finder on a
parabola with a vertex computed by hand, on curves without a zero slope and
on short or garbled sweeps. `tests/bias.test` checks the output-conductance
table against sweeps made with a known conductance, its interpolation, and
the bias bench's post script on currents 10 % either side of the
prediction and on a missing or garbled log.
