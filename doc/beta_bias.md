# beta_bias

`beta_bias` is the current reference of the reference: a subthreshold beta
multiplier that sets the currents of the sensing pair and the amplifier.
M1 is diode-connected and M2, K times as wide, carries the resistor R in
its source. A PMOS mirror with M3 (on the M2 branch) and M4 (feeding M1)
closes the loop and copies the core current to the outputs. Every device is
a thick-oxide `g5v0d10v5` device and every resistor is `res_xhigh_po`, so
the cell works from 2.0 to 5.0 V.

Both NMOS bodies sit on VSS. The source of M2 is therefore raised by
V_R = I R above its body, which raises its V_GS by about 0.47 V_R, and in
weak inversion the core current is

    I_B = m k T ln K / (q R),   m = n_w / (1 + b)

with n_w the subthreshold slope factor of the bias NMOS and b its
body-effect slope. [sizing.md](sizing.md) gives the full law that the
solver uses, with moderate inversion.

## Cascodes

Every current source of the cell has a low-voltage cascode, so that no
drain of M1, M2, the mirror or an output follows the supply. Without them
the current rose 7.4 to 9.5 %/V from 2.0 to 5.0 V, because the drains of
M2, M4 and the outputs followed the supply, and that alone gave the
reference about 0.52 %/V of line regulation against its limit of 0.5 %/V.

- M1C and M2C, NMOS cascodes of 2/2 um with M2C K times M1C's fingers, hold
  M1 and M2 at one drain voltage. Their gate VNC sits I RB above M1's gate
  VN, because the M1 branch passes through the resistor RB from VNC down to
  VN.
- Each mirror finger (M3, M4 and every output finger) has a PMOS cascode
  of its own size under it. Their gate VPC sits I RP below the mirror gate
  VP, because the M2 branch passes through RP from VP down to VPC, and
  every mirror finger therefore sees one source-drain voltage.

RB and RP are strings of the core resistor's segment in the core's own
branches, so their drops are multiples of V_R and follow U_T as the
saturation of the devices below them needs. They cost no extra current.
The solver sizes them for a drop of 5.5 U_T on RB and 12.5 U_T on RP at tt
and 27 C (8 and 18 segments), and refuses a sizing that leaves a cascode
less than 0.3 V at any corner from 2.0 to 5.0 V.

Headroom at ss_cold, -40 C and 2.0 V, the tightest corner, from the `bias`
bench of `signoff run signoff/sc_vref.toml` on the extracted cell at
commit 598e5e8 on 2026-12-25:

| Branch | Device | Voltage across it (V) |
|---|---|---|
| M2 | M2, drain to source | 0.074 |
| M2 | M2C | 0.418 |
| M2 | M3 | 0.198 |
| M2 | M3C | 1.008 |
| M1 | M1 | 0.075 |
| M1 | M1C | 0.736 |
| M1 | M4 | 0.198 |
| M1 | M4C | 0.876 |
| IK into MTK's gate | output finger, cascode | 0.198, 0.943 |
| IN into MTN's gate | output finger, cascode | 0.199, 1.388 |
| IA into 1.2 V | output finger, cascode | 0.197, 0.603 |

M1 and M2 run 3.7 U_T from source to drain at -40 C, in weak inversion,
and their drain voltages differ by 1.6 mV. The solver's bound for the same
corner is 0.376 V across M2C, 42 mV under the simulated 0.418 V, because
it takes the whole drop of RP as M3's voltage.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 2.0 to 5.0 V |
| VSS | ground | Substrate, NMOS bodies and the resistors' bodies |
| IK | output | Current for MTK, 4 mirror fingers |
| IN | output | Current for MTN, 4 mirror fingers |
| IA | output | Current for the amplifier, 6 mirror fingers |

The internal nets VN, VP, VR and X, the cascode gates VNC and VPC, the
drains B1 and B2 of M1 and M2, and the mirror drains A3, A4, AK, AN and AA
are labelled in the layout, so that extraction keeps their names and a
bench can probe them (`v(xbias.vpc)`).

## Start-up

The loop has a second state with no current. The capacitor CST couples X
to VDD, so that while the supply rises and the bias is off, X turns on the
injector MSI, which pulls the mirror gates VP down and starts the loop.
Once the bias runs, MSD, two fingers like M1 on VN, discharges X and the
injector turns off. No static current flows in the start-up after that,
only the leakage of MSD and MSI. MSI is a 2/8 um finger, because a
0.42/0.5 um injector leaked about 2.5 % of the core current out of VP at
ff and 125 C, more at a higher supply. In schematic runs outside CI on
2026-12-25 it raised the supply dependence at ff_hot from 0.63 to 1.50 %/V.

## Sizes

The sizes come from the solver and live in the `beta_bias` dict of
`design/solved.tcl`, from which `lasvo netlist beta_bias` fills
`cells/beta_bias.spice.in` into `netlist/beta_bias.spice` and the layout
generator draws the cell.

| Device | Type | Finger W/L (um) | Fingers |
|---|---|---|---|
| M1 | `nfet_g5v0d10v5` | 2 / 8 | 5 |
| M2 | `nfet_g5v0d10v5` | 2 / 8 | 20 (K = 4) |
| M1C | `nfet_g5v0d10v5` | 2 / 2 | 1 |
| M2C | `nfet_g5v0d10v5` | 2 / 2 | 4 |
| Dummies | `nfet_g5v0d10v5` | 2 / 8 | 1 at each end of the NMOS row |
| R | `res_xhigh_po_0p35` | 0.35 / 100 | 3 segments, 2.21 MOhm at 27 C |
| RB | `res_xhigh_po_0p35` | 0.35 / 100 | 8 segments |
| RP | `res_xhigh_po_0p35` | 0.35 / 100 | 18 segments |
| M3, M4 | `pfet_g5v0d10v5` | 2 / 20 | 1 each |
| IK, IN, IA outputs | `pfet_g5v0d10v5` | 2 / 20 | 4, 4 and 6 |
| PMOS cascodes | `pfet_g5v0d10v5` | 2 / 20 | 1 under each mirror finger, 16 |
| CST | `cap_mim_m3_1` | 10 / 10 | 1 (0.21 pF) |
| MSD | `nfet_g5v0d10v5` | 2 / 8 | 2 |
| MSI | `nfet_g5v0d10v5` | 2 / 8 | 1 |

## Layout

![Layout of beta_bias](beta_bias.png)

`layout/beta_bias.tcl` draws the cell from the `beta_bias` dict in three
bands inside an outer substrate ring.

- The PMOS mirror sits at the top of an n-well with a VDD n-tap ring. M3
  and M4 are at its centre, the IK and IN fingers alternate outward from
  them, and the IA fingers take both ends, so that all outputs share the
  row's centroid. The PMOS cascodes form a second row directly below, each
  under its own mirror finger, so that every mirror drain (A3, A4, AK, AN,
  AA) is a short vertical wire between the rows.
- The NMOS band holds M1 and M2 in common centroid,
  D M2 M2 M1 M2 M2 M2 M2 M1 ... M1 M2 M2 D, the NMOS cascodes
  (M2C M2C M1C M2C M2C) and the start-up devices, each row in its own
  substrate ring. A channel of metal 2 buses between the NMOS band and the
  well carries B1, B2, VN, VP, VPC, VNC and the three outputs.
- The three resistor strings share one serpentine band of 100 um segments
  at the bottom, in its own ring. RP runs down one column and back up the
  next, so that both of its ends are at the top, RB hangs from the top of
  the third column, and R stands below it with its VSS end tied to the
  ring. Each string end has a metal pad and rises in metal 3 to its bus.
  The 10 by 10 um MIM capacitor sits right of the band, its bottom plate
  strapped to the VDD ring.

The gate bars are poly and are contacted once each, which keeps the metal
on VP, VN, VPC and VNC short. The whole cell lies under one thick-oxide
region (HVI), drawn as a mask hint with a 0.3 um margin, so that no gate
poly or contact crosses its edge. `tests/bias_layout.test` checks that on
the written GDS, along with the labels of every port and internal net.

## Results

From `signoff run signoff/sc_vref.toml` on the extracted cell at commit
598e5e8 on 2026-12-25. The cell is clean in DRC, its 97
devices and 5 ports match in LVS, it measures 335.0 by 37.2 um
(12682 um2 with the thick-oxide margin) and has 909.9 fF of wiring
capacitance, about 411 fF of it between VDD and VSS through the n-well.

The `bias` bench starts the cell from a 10 us supply ramp, runs 1 ms and
averages the IK current over the last 100 us, with IK and IN into the
diode-connected MTK and MTN of a copy of `vgs_pair` and IA into 1.2 V.
`benches/bias_post.tcl` divides it by the 4 fingers of IK, compares it
with the solver's prediction at the run's temperature, and prints the
voltage across every device.

| Corner | Simulated I_B (nA) | Predicted I_B (nA) | ib_error_pct | Limit |
|---|---|---|---|---|
| tt, 27 C, 3.3 V | 24.67 | 24.65 | 0.08 | 25 |
| ss_cold, -40 C, 2.0 V | 16.98 | 17.12 | 0.80 | 25 |
| ff_hot, 125 C, 5.0 V | 36.74 | 35.65 | 3.07 | 25 |
| sf_cold, -40 C, 2.0 V | 22.85 | 23.02 | 0.73 | 25 |
| fs_hot, 125 C, 5.0 V | 27.15 | 26.07 | 4.15 | 25 |

The bench's supply current at tt, 3.3 V and 27 C is 394.7 nA, of which the
outputs take 345.4 nA and the core, with its start-up, 49.3 nA. The
uncascoded cell drew 435 nA in the same bench with its outputs into fixed
0.9, 0.5 and 1.2 V, 53 nA of it in the core, so the cascodes added no
current.

### Supply

The `bias_line` bench runs three copies of the cell from 2.0, 3.3 and
5.0 V in one run, each with its own copy of the pair as load, and
`benches/bias_line_post.tcl` prints each output's supply dependence
(I(5.0 V) - I(2.0 V)) / (I(3.3 V) x 3 V) and the largest difference of IN
from IK. The own rows `bias_line` (at most 2.0 %/V) and `bias_match` (at
most 0.2 %) hold them at each corner's temperature.

| Corner | IK at 2.0 / 3.3 / 5.0 V (nA) | IN (nA) | IA (nA) | bias_line (%/V) | bias_match (%) |
|---|---|---|---|---|---|
| tt | 98.33 / 98.68 / 99.71 | 98.34 / 98.69 / 99.83 | 147.47 / 148.01 / 149.49 | 0.503 | 0.116 |
| ss_cold | 67.91 / 68.26 / 69.04 | 67.92 / 68.27 / 69.12 | 101.86 / 102.38 / 103.51 | 0.582 | 0.118 |
| ff_hot | 145.16 / 145.54 / 146.98 | 145.17 / 145.55 / 147.15 | 217.72 / 218.28 / 220.34 | 0.453 | 0.118 |
| sf_cold | 91.42 / 91.78 / 92.64 | 91.43 / 91.80 / 92.75 | 137.11 / 137.66 / 138.89 | 0.478 | 0.121 |
| fs_hot | 106.96 / 107.30 / 108.60 | 106.97 / 107.31 / 108.73 | 160.43 / 160.93 / 162.82 | 0.548 | 0.119 |

IN runs 0.12 % above IK at 5.0 V and within 0.02 % at the lower supplies.
IN's cascode sees about 0.45 V more than IK's, because MTN's gate lies lower.

The supply dependence of the pair current predicts a line regulation of
the reference, since Delta V_GS moves by the solver's sensitivity for each
factor e of the pair current, and VREF by the same fraction. With the
larger of the IK and IN figures:

| Corner | Pair current (%/V) | Sensitivity (mV for a factor e) | Delta V_GS (mV) | Predicted line regulation (%/V) |
|---|---|---|---|---|
| tt | 0.503 | 17.63 | 442.4 | 0.020 |
| ss_cold | 0.582 | 13.74 | 445.8 | 0.018 |
| ff_hot | 0.453 | 21.99 | 440.0 | 0.023 |
| sf_cold | 0.478 | 13.78 | 429.8 | 0.015 |
| fs_hot | 0.548 | 20.69 | 454.6 | 0.025 |

The difference between the IK and IN figures, at most 0.04 %/V, adds at
most about 0.003 %/V through MTN's own slope. This is the bias's share of
the 0.5 %/V limit, against 0.15 %/V in the line budget, and the line bench
of the reference must show the rest.

The supply no longer bends the current's temperature law. From `signoff
sim signoff/sc_vref.toml bias --corner C --at temp=-40,125 --at
vdd=2.0,5.0` on the extracted cell, outside CI on 2026-12-25:

| Corner | I(125 C) / I(-40 C) at 2.0 V | at 5.0 V |
|---|---|---|
| tt | 1.5798 | 1.5746 |
| ss_cold | 1.5741 | 1.5682 |
| ff_hot | 1.5871 | 1.5822 |
| sf_cold | 1.5873 | 1.5828 |
| fs_hot | 1.5744 | 1.5679 |

The uncascoded cell gave 1.605 at 2.0 V and 1.487 at 5.0 V at tt.

### Start-up

The `bias_start` bench ramps the supply from 0 in 10 us or in 1 ms and
prints the time from the start of the ramp until IK last crosses 90 % of
its value at 3 ms (999 when the bias ends below 1 nA). The last crossing is
taken, because displacement current while the supply rises can spike past
90 % before the loop runs. The project's row `bias_start` holds it to at
most 3 ms, which leaves 17 ms of the reference's 20 ms start-up budget.

| Corner | 10 us ramp (us) | 1 ms ramp (us) |
|---|---|---|
| tt | 8.0 | 454.2 |
| ss_cold | 14.9 | 769.8 |
| ff_hot | 5.0 | 289.2 |
| sf_cold | 13.9 | 796.7 |
| fs_hot | 4.7 | 271.5 |

The bias benches integrate with Gear's method, because the trapezoidal
rule rang by 8 % from step to step on the IK current of the cascoded cell
at a 1 us step.

### Crossings

Outside CI on 2026-12-25, `bias`, `bias_line` and `bias_start` ran on the
extracted cell at two crossings of the corners (`signoff sim` with
`--corner ss_cold --at temp=125` and `--corner ff_hot --at temp=-40`).
Each holds its row.

| Crossing | ib_error_pct | bias_line (%/V) | bias_match (%) | 10 us ramp (us) | 1 ms ramp (us) |
|---|---|---|---|---|---|
| ss, 125 C, 2.0 V | 2.41 | 0.461 | 0.119 | 11.7 | 744.4 |
| ff, -40 C, 5.0 V | 0.87 | 0.556 | 0.120 | 5.9 | 288.6 |
