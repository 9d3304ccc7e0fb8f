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
5 mV at each temperature from -40 to 125 C in steps of 15 C. The MIM units
of the capacitor array are measured at 27 C from their admittance at 1 kHz.
One more finger of MTK and of MTN, gated off with its drain and source on
one node, is swept from 0 to 1.5 V in steps of 50 mV at each temperature
for its junction leakage (see [sizing.md](sizing.md)).

Every run folder holds a `.spiceinit` with the kit's compatibility mode
(`set ngbehavior=hsa`, read from the kit's ngspice start-up file), which
signoff also sets. Without it MTN's V_GS at ss_cold came out about 30 uV
higher than in signoff's runs (`tests/mode.test`).

| Device | Model | W/L (um) | Sweep (V) | Window (nA/um) | Fit up to (nA/um) |
|---|---|---|---|---|---|
| `mtk` | `nfet_g5v0d10v5` | from `design/solved.tcl` (6.04) / 20 | 0 to 3.0 | 0.3 to 3 | 1500 |
| `mtn` | `nfet_01v8` | from `design/solved.tcl` (6.075) / 1 | 0 to 1.8 | 0.3 to 3, floor 0.05 | 500 |
| `bias_n` | `nfet_g5v0d10v5` | 2 / 8 | 0 to 3.0 | 0.3 to 3 | 500 |
| `bias_nb` | `nfet_g5v0d10v5`, source 0.1 V above the body | 2 / 8 | 0 to 3.0 | 0.3 to 3 | 500 |
| `bias_p` | `pfet_g5v0d10v5` | 2 / 20 | 0 to 3.0 (V_SG) | 0.02 to 0.2 | 1500 |
| resistor | `res_xhigh_po` | 0.35 / 100 | 0.1 V | | |
| `unit` | `cap_mim_m3_1` | 4 / 4 | | | |
| `trim` | `cap_mim_m3_1` | 2 / 2 | | | |

The bias lengths are those of the beta multiplier, an NMOS pair of 8 um and
a PMOS mirror of 20 um. M2 of the beta multiplier sits on the resistor with
its body on VSS, so `bias_nb` repeats the bias NMOS with its source 0.1 V
above its body. Its V_GS is 0.047 V higher at tt, 27 C and 0.65 nA/um, a
body-effect slope of 0.47. The cascodes of the bias hold M1 and M2 at one
drain voltage and every mirror finger at one source-drain voltage, so the
bias law needs no output conductance and no drain sweep. MTK and MTN take
the finger widths that the solver draws, because the models are binned in
width (see [sizing.md](sizing.md)), and `lasvo characterise` records them
in `build/char/CORNER/widths.tcl`. `lasvo fit` refuses sweeps whose widths
differ from the settings. MTK and MTN also carry the drain and source
junctions of a drawn finger, 0.145 um of diffusion each side (half of the
shared 0.29 um column), because at 125 C the drain leakage of MTN takes
about 0.8 % of its current. The window is the subthreshold region, where the
local slope of ln I_D against V_GS is flat within a few per cent at every
temperature. Below it the junction leakage bends the curve, so the fit
starts at its bottom. The NMOS fits stop at 500 nA/um, well above the
operating points, so that the model spends its freedom where the zero-TC
solution needs it. MTK's fit runs to 1500 nA/um, which holds its V_GS
within the 5 mV bound at 1000 nA/um for its wider finger. MTN runs near
0.34 nA/um at tt and 27 C at 1 um, at the bottom of its window, and below
it at the cold end. Its floor of 0.05 nA/um is the least density that the
solver may use there.

The fitted model leaves a residual of a few tenths of a millivolt at a given
density, and that residual drifts with temperature by about 3 uV/K, which
the zero-slope temperature of Delta V_GS turns into about 8 C. `lasvo fit`
therefore tables each sweep's residual against the model, at ten densities
a decade from the window's bottom (or the floor) to the top, and the solver
adds it to the model's V_GS, linearly in ln density. Between the fitted
temperatures the solver follows a cubic spline through each temperature's
V_GS. At the fitted temperatures the solver's V_GS is then the sweep's
own.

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

At each temperature V_GS is linear in V_TH, n_w and n_s for a given I_spec,
so the fit solves them by least squares over the points from the bottom of
the window to the fit's top, and searches I_spec by a scan and a
golden-section search. `build/fit/CORNER.tcl` keeps these parameters for
each temperature, and the solver takes them between the temperatures by
cubic interpolation. The file also holds the temperature laws, with
T0 = 300.15 K (27 C),

    n_w = n0 + n_t (T/T0 - 1) + n_t2 (T/T0 - 1)^2,   n_s likewise
    V_TH = V_TH0 + k_T (T/T0 - 1) + k_T2 (T/T0 - 1)^2
    I_spec = I_spec0 exp(x ln(T/T0) + x2 ln(T/T0)^2)

with each law's RMS residual over the temperatures, and the resistor's
R = R0 (1 + tc1 (T - 27) + tc2 (T - 27)^2). The bias law uses the law of
n_w, which the zerotc bench writes out as the same expression.
`build/fit/report.md` holds the table below.

The laws carry a quadratic term because the linear laws, V_TH = V_TH0 +
k_T (T/T0 - 1) and its like, left about 1 mV of error in the change of
Delta V_GS over -40 to 125 C at the operating points. The zero-TC solution
can afford about 0.2 mV there, which is also why the solver uses the
interpolated parameters and not the laws.

Three simpler forms were tried first, in scratch runs on the same sweeps at
tt on 2026-12-25. With one slope factor taken from the window and the EKV
interpolation above it, MTK's V_GS came out up to 53 mV off at 100 nA/um,
because the single n cannot bend from the subthreshold slope to the square
law. With the single n fitted freely over the whole range, the errors fell
to 8 mV at 10 nA/um, but n then read 1.6 for MTK against its subthreshold
slope of 2.2, which the bias law needs. The present model with linear laws,
fitted up to 1.5 uA/um, put the zero slope of the pair at tt outside -40 to
125 C in the zerotc bench (999), with a slope error of about 20 uV/K.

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
| V_GS of the model against the sweep at 10, 100 and 1000 nA/um, -40 to 125 C | 5 mV (PMOS 15 mV) | see below |

5 mV of V_GS is 1.1 % of Delta V_GS, which the amplifier scales to 1.0 V,
and so lies well inside the trim range. The bound covers the offset of the
prediction only. Whether the error's change over temperature places the zero
slope within 15 C of 42.5 C is a question for the `zerotc` row, which
simulates it. The PMOS mirror's V_SG sets only the headroom, and 15 mV is
under 1 % of the 2.0 V supply.

## Results

This is the run of `bin/lasvo characterise` and `bin/lasvo fit` by `make`
ahead of the `bin/lasvo solve` that gave the sizing of commit 598e5e8, on
2026-12-25 on this machine's 8 cores. The fit solves its least squares with
tcllib's `math::linearalgebra` and took 26.9 s for the five corners, one
tclsh each. The worst V_GS error is that of the model, with the parameters
of each temperature and without the residual table, against the sweep at
10, 100 and 1000 nA/um. The columns n_t and k_t are the laws' linear
terms.

| Corner | Device | n_w at 27 C | n_t | V_TH at 27 C (mV) | k_t (mV) | I_spec at 27 C (nA/um) | Worst RMS error (mV) | Worst V_GS error (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | mtk | 2.035 | -0.230 | 769.4 | -435.0 | 6.85 | 1.17 | -1.21 at 125 C, 100 nA/um |
| tt | mtn | 1.463 | -0.055 | 549.0 | -220.2 | 106 | 0.19 | -1.24 at -40 C, 1000 nA/um |
| tt | bias_n | 2.128 | -0.326 | 771.6 | -419.4 | 15.2 | 0.49 | +2.37 at -25 C, 1000 nA/um |
| tt | bias_nb | 2.094 | -0.275 | 814.4 | -418.5 | 14.9 | 0.46 | +2.10 at 20 C, 1000 nA/um |
| tt | bias_p | 1.579 | -0.478 | 1197.5 | -341.0 | 1.21e+03 | 7.13 | -12.11 at 125 C, 10 nA/um |
| ss_cold | mtk | 2.037 | -0.227 | 788.3 | -435.0 | 6.77 | 1.19 | -1.23 at 125 C, 100 nA/um |
| ss_cold | mtn | 1.463 | -0.054 | 563.9 | -219.8 | 105 | 0.19 | -1.26 at -40 C, 1000 nA/um |
| ss_cold | bias_n | 2.128 | -0.315 | 794.0 | -419.7 | 14.9 | 0.48 | +2.29 at 5 C, 1000 nA/um |
| ss_cold | bias_nb | 2.093 | -0.273 | 836.8 | -418.4 | 14.6 | 0.46 | +2.04 at -25 C, 1000 nA/um |
| ss_cold | bias_p | 1.580 | -0.481 | 1235.3 | -342.6 | 1.17e+03 | 6.96 | -11.69 at 125 C, 10 nA/um |
| ff_hot | mtk | 2.034 | -0.231 | 750.4 | -435.0 | 6.94 | 1.15 | -1.20 at 125 C, 100 nA/um |
| ff_hot | mtn | 1.463 | -0.055 | 534.3 | -219.9 | 106 | 0.19 | -1.21 at -40 C, 1000 nA/um |
| ff_hot | bias_n | 2.128 | -0.328 | 749.3 | -419.5 | 15.5 | 0.49 | +2.36 at 20 C, 1000 nA/um |
| ff_hot | bias_nb | 2.094 | -0.275 | 792.0 | -418.6 | 15.2 | 0.47 | +2.21 at -10 C, 1000 nA/um |
| ff_hot | bias_p | 1.577 | -0.475 | 1159.6 | -339.4 | 1.26e+03 | 7.30 | -12.54 at 125 C, 10 nA/um |
| sf_cold | mtk | 2.033 | -0.232 | 727.0 | -435.2 | 6.92 | 1.16 | -1.21 at 125 C, 100 nA/um |
| sf_cold | mtn | 1.463 | -0.056 | 522.2 | -219.1 | 106 | 0.18 | -1.13 at -40 C, 1000 nA/um |
| sf_cold | bias_n | 2.128 | -0.326 | 721.7 | -419.5 | 15.2 | 0.49 | +2.44 at -25 C, 1000 nA/um |
| sf_cold | bias_nb | 2.094 | -0.276 | 764.5 | -418.6 | 15 | 0.47 | +2.15 at 20 C, 1000 nA/um |
| sf_cold | bias_p | 1.583 | -0.474 | 1274.8 | -341.0 | 1.17e+03 | 6.96 | -11.72 at 125 C, 10 nA/um |
| fs_hot | mtk | 2.037 | -0.243 | 811.8 | -434.7 | 6.79 | 1.18 | -1.24 at 125 C, 100 nA/um |
| fs_hot | mtn | 1.463 | -0.053 | 575.8 | -221.0 | 105 | 0.19 | -1.36 at -40 C, 1000 nA/um |
| fs_hot | bias_n | 2.129 | -0.325 | 821.5 | -419.4 | 15.1 | 0.48 | +2.31 at 5 C, 1000 nA/um |
| fs_hot | bias_nb | 2.094 | -0.275 | 864.3 | -418.5 | 14.9 | 0.46 | +2.04 at 20 C, 1000 nA/um |
| fs_hot | bias_p | 1.575 | -0.481 | 1120.1 | -341.1 | 1.26e+03 | 7.32 | -12.54 at 125 C, 10 nA/um |

| Corner | R at 27 C (kOhm) | tc1 (1/C) | tc2 (1/C2) | RMS error (%) |
|---|---|---|---|---|
| tt | 737.38 | -1.45e-07 | -3.97e-09 | 3.9e-05 |
| ss_cold | 847.98 | -1.43e-07 | -3.83e-09 | 2.4e-05 |
| ff_hot | 626.78 | -1.48e-07 | -4.14e-09 | 3.1e-05 |
| sf_cold | 626.78 | -1.48e-07 | -4.14e-09 | 3.1e-05 |
| fs_hot | 847.98 | -1.43e-07 | -3.83e-09 | 2.4e-05 |

The worst MTK and MTN errors lie at the ends of the range, in strong
inversion. At the operating points the residual table takes the sweep's own
V_GS. The PMOS fit is poorer: its n_s and I_spec have no physical meaning,
and only its V_SG is used.

## Hand checks

`tests/fit.test` compares one figure of each kind with a hand calculation on
ngspice output committed in `tests/cases/char/tt/`.

| Figure | Hand calculation | Fit |
|---|---|---|
| n_w of MTN at tt and 20 C | 1.516, from 0.35 V at 0.737 nA and 0.41 V at 3.528 nA: 60 mV / (25.26 mV x ln 4.789) | 1.484 at 20 C, within 3 % |
| V_TH of MTN at tt and 20 C | 0.35 V - 1.516 x 25.26 mV x ln(0.737 nA / (2.145 um x I_spec)) | within 10 mV |
| R of `res_xhigh_po`, 0.35 by 100 um, at 27 C | body 2000 ohm/sq x 99.94 um / (0.294 - 0.0228) um = 737157 ohm, two heads of 111.85 ohm, 737381 ohm in all | 737381 ohm, within 0.05 % |
| MIM units at tt | 2 fF/um2 x 4.15 um x 4.15 um = 34.445 fF, and 2.15 um x 2.15 um = 9.245 fF | 34.445 and 9.245 fF |

The two-point n sits 2 % above the fitted n_w, because the window already
feels moderate inversion, and the hand V_TH reads about 7 mV high for the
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
