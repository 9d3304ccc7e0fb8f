# beta_bias

`beta_bias` is the current reference of the reference: a subthreshold beta
multiplier that sets the currents of the sensing pair and the amplifier.
M1 is diode-connected and M2, K times as wide, carries the resistor R in
its source. A PMOS mirror with M3 (diode, on M2) and M4 (feeding M1) closes
the loop and copies the core current to the outputs. Every device is a
thick-oxide `g5v0d10v5` device and R is `res_xhigh_po`, so the cell works
from 2.0 to 5.0 V.

Both NMOS bodies sit on VSS. The source of M2 is therefore raised by
V_R = I R above its body, which raises its V_GS by about 0.47 V_R, and in
weak inversion the core current is

    I_B = m k T ln K / (q R),   m = n_w / (1 + b)

with n_w the subthreshold slope factor of the bias NMOS and b its
body-effect slope. [sizing.md](sizing.md) gives the full law that the
solver uses, with moderate inversion and the drain voltages.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 2.0 to 5.0 V |
| VSS | ground | Substrate, NMOS bodies and the resistor's body |
| IK | output | Current for MTK, 4 mirror fingers |
| IN | output | Current for MTN, 4 mirror fingers |
| IA | output | Current for the amplifier, 6 mirror fingers |

The internal nets VN (NMOS gates), VP (PMOS gates), VR (M2's source) and X
(start-up) are labelled in the layout, so that extraction keeps their names.

## Start-up

The loop has a second state with no current. The capacitor CST couples X
to VDD, so that while the supply rises and the bias is off, X turns on the
injector MSI, which pulls the PMOS gates VP down and starts the loop. Once
the bias runs, MSD, two fingers like M1 on VN, discharges X and the
injector turns off. No static current flows in the start-up after that,
only the leakage of MSD and MSI. A slow supply ramp still couples X up,
because nothing pulls X down before the bias starts.

## Sizes

The sizes come from the solver and live in the `beta_bias` dict of
`design/solved.tcl`, from which `lasvo netlist beta_bias` fills
`cells/beta_bias.spice.in` into `netlist/beta_bias.spice` and the layout
generator draws the cell.

| Device | Type | Finger W/L (um) | Fingers |
|---|---|---|---|
| M1 | `nfet_g5v0d10v5` | 2 / 8 | 5 |
| M2 | `nfet_g5v0d10v5` | 2 / 8 | 20 (K = 4) |
| Dummies | `nfet_g5v0d10v5` | 2 / 8 | 1 at each end of the NMOS row |
| R | `res_xhigh_po_0p35` | 0.35 / 100 | 3 segments in series, 2.21 MOhm at 27 C |
| M3, M4 | `pfet_g5v0d10v5` | 2 / 20 | 1 each |
| IK, IN, IA outputs | `pfet_g5v0d10v5` | 2 / 20 | 4, 4 and 6 |
| CST | `cap_mim_m3_1` | 10 / 10 | 1 (0.21 pF) |
| MSD | `nfet_g5v0d10v5` | 2 / 8 | 2 |
| MSI | `nfet_g5v0d10v5` | 0.42 / 0.5 | 1 |

## Layout

![Layout of beta_bias](beta_bias.png)

`layout/beta_bias.tcl` draws the cell from the `beta_bias` dict, in three
bands inside an outer substrate ring.

- The PMOS row sits at the top in an n-well with a VDD n-tap ring. M3 and M4
  are at its centre, the IK and IN fingers alternate outward from them, and
  the IA fingers take both ends, so that all outputs share the row's
  centroid.
- The NMOS row below holds M1 and M2 in common centroid,
  D M2 M2 M1 M2 M2 M2 M2 M1 ... M1 M2 M2 D, in its own substrate ring. M1
  and M2 share no source or drain net, so their fingers stand in separate
  diffusion islands. The gate bars are poly, contacted above M1's drains
  and M3's drain only, because metal bars along the rows added about 55 fF
  on each of VN and VP.
- The resistor is a serpentine of 100 um segments at the bottom, joined at
  alternate ends and in its own ring. The start-up devices and the
  10 by 10 um MIM capacitor sit at the right, the capacitor's bottom plate
  strapped to the VDD ring.

The whole cell lies under one thick-oxide region (HVI), drawn as a mask
hint with a 0.3 um margin, so that no gate poly or contact crosses its
edge. `tests/bias_layout.test` checks that on the written GDS, along with
the labels of every port and of VN, VP, VR and X.

## Results

From `signoff run signoff/sc_vref.toml` at commit 75b5b14 on 2026-12-25,
on the extracted cell. The cell is clean in DRC, its 16 devices (50 fingers
before netgen merges them) and 5 ports match in LVS, it measures
332.2 by 23.5 um (8008 um2) and has 513.6 fF of wiring capacitance, about
207 fF of it between VDD and VSS through the n-well.

The `bias` bench starts the cell from a 10 us supply ramp, runs 1 ms and
averages the IK current over the last 100 us, with IK at 0.9 V, IN at 0.5 V
and IA at 1.2 V. `benches/bias_post.tcl` divides it by the 4 fingers of IK
and compares it with the solver's prediction at the run's temperature and
supply.

| Corner | Simulated I_B (nA) | Predicted I_B (nA) | ib_error_pct | Limit |
|---|---|---|---|---|
| tt, 27 C, 3.3 V | 27.28 | 27.13 | 0.55 | 25 |
| ss_cold, -40 C, 2.0 V | 16.93 | 16.68 | 1.51 | 25 |
| ff_hot, 125 C, 5.0 V | 45.75 | 42.64 | 7.29 | 25 |
| sf_cold, -40 C, 2.0 V | 22.72 | 22.58 | 0.62 | 25 |
| fs_hot, 125 C, 5.0 V | 33.15 | 31.98 | 3.65 | 25 |

The `bias_start` bench ramps the supply from 0 in 10 us or in 1 ms and
prints the time from the start of the ramp until IK first reaches 90 % of
its value at 3 ms (999 when the bias does not start). The project's row
`bias_start` holds it to at most 3 ms, which leaves 17 ms of the
reference's 20 ms start-up budget.

| Corner | 10 us ramp (us) | 1 ms ramp (us) |
|---|---|---|
| tt | 3.3 | 330.5 |
| ss_cold | 5.9 | 599.9 |
| ff_hot | 2.0 | 645.2 |
| sf_cold | 6.2 | 628.0 |
| fs_hot | 2.1 | 617.1 |

With the fast ramp the bias reaches 90 % while the supply is still rising,
and with the slow one as soon as the supply is high enough for both
mirrors to conduct.

### Supply

I_B at tt and 27 C over the supply range, from `signoff sim
signoff/sc_vref.toml bias --corner tt --at vdd=2.0,2.5,3.3,4.2,5.0` at
commit 75b5b14 on 2026-12-25, on the extracted cell:

| VDD (V) | I_B (nA) | Predicted (nA) | Supply current of the bench (nA) |
|---|---|---|---|
| 2.0 | 24.82 | 24.65 | 397 |
| 2.5 | 25.79 | 25.59 | |
| 3.3 | 27.28 | 27.13 | 435 |
| 4.2 | 29.00 | 28.91 | |
| 5.0 | 31.03 | 30.54 | 494 |

I_B rises by 25 % from 2.0 to 5.0 V, about 8 % per volt, because M2, M4
and the outputs see drain voltages that follow the supply. That moves
Delta V_GS by about n U_T ln(1.08), or 4 mV of output per volt after the
gain of the amplifier, which is close to the line-regulation limit of
0.5 %/V. A cascode would cut it but needs more headroom than 2.0 V leaves
for an output at 0.9 V, so the line bench of the whole reference must
show whether it holds. The supply current of the bench is the core's two
legs (about 52 nA at 3.3 V) and the three outputs into their loads.
