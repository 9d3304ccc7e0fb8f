# Characterisation

Lasvo sizes the reference from its own study of the devices. `lasvo
characterise` sweeps each device of `design/char.tcl` and the bias resistor
over temperature at the five corners of the specification, and `lasvo fit`
fits the laws that the solver uses. Run both with

    make characterise fit

`PDK_ROOT` must be set. The corners come from `signoff/sc_vref.limits.toml`,
and each deck loads the process section of the kit's combined library with
the corner's resistor and capacitor parameters swapped in, as signoff does.
Each corner runs in its own ngspice with one thread in
`build/char/CORNER/run/`, as many at once as the machine has cores
(`--jobs N` to change it).

## Devices

Every device is one finger, diode-connected with its source and body on the
rail, as MTK and MTN are in the reference. The gate is swept in steps of
5 mV at each temperature from -40 to 125 C in steps of 15 C.

| Device | Model | W/L (um) | Sweep (V) | Window (nA/um) |
|---|---|---|---|---|
| `mtk` | `nfet_g5v0d10v5` | 2 / 20 | 0 to 3.0 | 0.3 to 3 |
| `mtn` | `nfet_01v8` | 2 / 4 | 0 to 1.8 | 0.3 to 3 |
| `bias_n` | `nfet_g5v0d10v5` | 2 / 8 | 0 to 3.0 | 0.3 to 3 |
| `bias_p` | `pfet_g5v0d10v5` | 2 / 20 | 0 to 3.0 (V_SG) | 0.02 to 0.2 |
| resistor | `res_xhigh_po` | 0.35 / 100 | 0.1 V | |

The bias lengths are those planned for the beta multiplier, an NMOS pair of
8 um and a PMOS mirror of 20 um. The window is the subthreshold region, where
the local slope of ln I_D against V_GS is flat within a few per cent at every
temperature. Below it the junction leakage bends the curve, so the fit
starts at its bottom.

## Model

At the plan's 100 nA in each device, MTK carries 25 nA/um, which is four
times its specific current. A pure subthreshold law cannot describe that
point, so the tool fits an interpolation that holds from weak into strong
inversion:

    V_GS = V_TH + U_T [ n_s f(i) + (n_w - n_s) g(i) ],   i = I_D / (W I_spec)
    f(i) = 2 ln(exp(sqrt(i)) - 1),   g(i) = ln(i / (1 + i))

In weak inversion both f and g tend to ln i, so the slope factor is n_w and
I_D = W I_spec exp((V_GS - V_TH) / (n_w U_T)). In strong inversion g tends to
0 and the law is the EKV square law with the slope factor n_s. The thick
devices need both, because their subthreshold slope (n_w near 2.0) is far
steeper in V_GS than their body factor in strong inversion (n_s near 1.1).

At each temperature V_TH, n_w and n_s are linear in V_GS for a given I_spec,
so the fit solves them by least squares over the points from the bottom of
the window to 1.5 uA/um, and searches I_spec by a scan and a golden-section
search. The temperature laws, with T0 = 300.15 K (27 C), are

    n_w = n0 + n_t (T/T0 - 1),   n_s = ns0 + ns_t (T/T0 - 1)
    V_TH = V_TH0 + k_T (T/T0 - 1),   I_spec = I_spec0 (T/T0)^x

and the resistor follows R = R0 (1 + tc1 (T - 27) + tc2 (T - 27)^2).
`build/fit/CORNER.tcl` holds the laws and each one's RMS residual over the
temperatures, and `build/fit/report.md` the table below.

Two simpler laws were tried first, in scratch runs on the same sweeps at tt
on 2026-12-25. With one slope
factor taken from the window and the EKV interpolation above it, MTK's V_GS
came out up to 53 mV off at 100 nA/um, because the single n cannot bend from
the subthreshold slope to the square law. With the single n fitted freely
over the whole range, the errors fell to 8 mV at 10 nA/um, but n then read
1.6 for MTK against its subthreshold slope of 2.2, which the bias law needs.

## Bounds

`lasvo fit` refuses a corner, and writes no fit file, when any bound of
`design/char.tcl` is exceeded.

| Figure | Bound | Reason |
|---|---|---|
| RMS error of V_GS at one temperature | 3 mV (PMOS 10 mV) | a worse fit means the window or the model does not suit the device |
| V_TH law residual | 3 mV | each law alone moves V_GS by at most about 3 mV near the operating point |
| n_w law residual | 0.03 | 0.03 x U_T x ln(10) is 1.8 mV at a tenth of I_spec |
| I_spec law residual | 6 % | n_w U_T ln(1.06) is 3 mV for MTK |
| R law residual | 0.5 % | |
| V_GS of the laws against the sweep at 10, 100 and 1000 nA/um, -40 to 125 C | 5 mV (PMOS 15 mV) | see below |

5 mV of V_GS is 1.1 % of Delta V_GS, which the amplifier scales to 1.0 V,
and so lies well inside the trim range. The bound covers the offset of the
prediction only. Whether the error's change over temperature places the zero
slope within 15 C of 42.5 C is a question for the `zerotc` row, which
simulates it. The PMOS mirror's V_SG sets only the headroom, and 15 mV is
under 1 % of the 2.0 V supply.

## Results

This is the run of `bin/lasvo characterise` and `bin/lasvo fit` at commit
ffd53fa on 2026-12-25, on this machine's 8 cores. Characterisation of the
five corners took 1.4 s (3.2 s with `--jobs 2`) and the fit 8.0 s. The
worst V_GS error is that of the temperature laws against the sweep at 10,
100 and 1000 nA/um and every temperature.

| Corner | Device | n_w at 27 C | n_t | V_TH at 27 C (mV) | k_t (mV) | I_spec at 27 C (nA/um) | Worst RMS error (mV) | Worst V_GS error (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | mtk | 2.016 | -0.311 | 774.3 | -432.3 | 6.87 | 0.87 | -2.28 at 125 C, 1000 nA/um |
| tt | mtn | 1.491 | -0.043 | 553.9 | -205.4 | 92.1 | 0.21 | -4.49 at -40 C, 1000 nA/um |
| tt | bias_n | 2.096 | -0.356 | 773.7 | -425.5 | 16.4 | 0.49 | +1.09 at 125 C, 1000 nA/um |
| tt | bias_p | 1.594 | -0.421 | 1198.8 | -335.9 | 1.22e+03 | 7.13 | +10.84 at 125 C, 100 nA/um |
| ss_cold | mtk | 2.019 | -0.315 | 795.1 | -432.2 | 6.67 | 0.90 | -2.35 at 125 C, 1000 nA/um |
| ss_cold | mtn | 1.492 | -0.043 | 570.2 | -205.2 | 89 | 0.21 | -4.49 at -40 C, 1000 nA/um |
| ss_cold | bias_n | 2.096 | -0.347 | 795.9 | -425.5 | 15.9 | 0.48 | +1.00 at 125 C, 1000 nA/um |
| ss_cold | bias_p | 1.596 | -0.423 | 1236.7 | -337.3 | 1.18e+03 | 6.96 | +10.79 at 125 C, 100 nA/um |
| ff_hot | mtk | 2.016 | -0.327 | 753.4 | -432.4 | 7.05 | 0.86 | -2.06 at 125 C, 1000 nA/um |
| ff_hot | mtn | 1.491 | -0.044 | 537.6 | -205.4 | 95.2 | 0.21 | -4.46 at -40 C, 1000 nA/um |
| ff_hot | bias_n | 2.095 | -0.359 | 751.5 | -425.4 | 16.8 | 0.50 | +1.16 at 125 C, 1000 nA/um |
| ff_hot | bias_p | 1.592 | -0.419 | 1160.9 | -334.6 | 1.27e+03 | 7.30 | +10.86 at 125 C, 100 nA/um |
| sf_cold | mtk | 2.014 | -0.317 | 727.5 | -432.7 | 6.94 | 0.87 | -2.28 at 125 C, 1000 nA/um |
| sf_cold | mtn | 1.491 | -0.044 | 524.4 | -205.2 | 92.5 | 0.21 | -4.49 at -40 C, 1000 nA/um |
| sf_cold | bias_n | 2.095 | -0.356 | 723.9 | -425.6 | 16.5 | 0.49 | +1.12 at 125 C, 1000 nA/um |
| sf_cold | bias_p | 1.597 | -0.418 | 1276.1 | -335.9 | 1.19e+03 | 6.96 | +10.72 at 125 C, 100 nA/um |
| fs_hot | mtk | 2.021 | -0.326 | 821.0 | -431.9 | 6.79 | 0.88 | -2.11 at 125 C, 1000 nA/um |
| fs_hot | mtn | 1.491 | -0.042 | 583.4 | -205.5 | 91.7 | 0.21 | -4.49 at -40 C, 1000 nA/um |
| fs_hot | bias_n | 2.097 | -0.355 | 823.5 | -425.3 | 16.3 | 0.49 | +1.05 at 125 C, 1000 nA/um |
| fs_hot | bias_p | 1.590 | -0.424 | 1121.4 | -336.3 | 1.27e+03 | 7.32 | +10.94 at 125 C, 100 nA/um |

| Corner | R at 27 C (kOhm) | tc1 (1/C) | tc2 (1/C2) | RMS error (%) |
|---|---|---|---|---|
| tt | 737.38 | -1.45e-07 | -3.97e-09 | 3.9e-05 |
| ss_cold | 847.98 | -1.43e-07 | -3.83e-09 | 2.4e-05 |
| ff_hot | 626.78 | -1.48e-07 | -4.14e-09 | 3.1e-05 |
| sf_cold | 626.78 | -1.48e-07 | -4.14e-09 | 3.1e-05 |
| fs_hot | 847.98 | -1.43e-07 | -3.83e-09 | 2.4e-05 |

The worst MTK and MTN errors lie at the ends of the range, in strong
inversion. At the plan's operating points, 25 nA/um in MTK and 2.5 nA/um in
MTN, the error of the laws stays within -0.8 to +0.9 mV at every temperature
and corner. The PMOS fit is poorer: its n_s of about 25 and I_spec of
1.2 uA/um have no physical meaning, and only its V_SG is used.

## Hand checks

`tests/fit.test` compares one figure of each kind with a hand calculation on
ngspice output committed in `tests/cases/char/tt/`.

| Figure | Hand calculation | Fit |
|---|---|---|
| n_w of MTN at tt and 20 C | 1.517, from 0.35 V at 0.68 nA and 0.41 V at 3.26 nA: 60 mV / (25.26 mV x ln 4.785) | 1.488 at 20 C, within 3 % |
| V_TH of MTN at tt and 20 C | 0.35 V - 1.517 x 25.26 mV x ln(0.68 nA / (2 um x I_spec)) | within 10 mV |
| R of `res_xhigh_po`, 0.35 by 100 um, at 27 C | body 2000 ohm/sq x 99.94 um / (0.294 - 0.0228) um = 737157 ohm, two heads of 111.85 ohm, 737381 ohm in all | 737381 ohm, within 0.05 % |

The two-point n sits 2 % above the fitted n_w, because the window already
feels moderate inversion, and the hand V_TH reads about 6 mV high for the
same reason.

## The bias resistor in the kit's two libraries

The body of `res_xhigh_po` in the combined library is a behavioural resistor.
Its model card gives the body a tc1 of -1.47e-3 - 5e-7 x R_sheet per C
(-2.47e-3 at the nominal 2000 ohm per square), but ngspice applies none of
it, and only the heads drift. In the `libs.tech/ngspice`
library the same resistor drifts by about -0.14 % per C. These figures are
from `bin/lasvo review resistor_combined resistor_ngspice` on 2026-12-25.

| Library | Cell | -40 C (kOhm) | 27 C (kOhm) | 125 C (kOhm) |
|---|---|---|---|---|
| combined | `res_xhigh_po`, w 0.35 | 737.375 | 737.381 | 737.342 |
| `libs.tech/ngspice` | `res_xhigh_po`, w 0.35 | 818.933 | 737.400 | 650.279 |
| `libs.tech/ngspice` | `res_xhigh_po_0p35` | 635.159 | 571.959 | 504.463 |

signoff simulates with the combined library, so `lasvo characterise` does as
well, and its fit gives tc1 of -1.5e-7 per C. The solver must still take the
drifting resistor into account, as the plan requires.
