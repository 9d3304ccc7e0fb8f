# vgs_pair

`vgs_pair` holds the two sensing devices of the reference. In the reference
both are diode-connected and each is fed by its own mirror output. In this
cell the drain, gate and source of each device are separate ports, so that a
bench can bias them as it needs.

## Ports

| Port | Device | Description |
|---|---|---|
| DK | MTK | Drain, and every column of the leakage dummies |
| GK | MTK | Gate |
| SK | MTK | Source |
| DN | MTN | Drain |
| GN | MTN | Gate |
| SN | MTN | Source |
| VSS | both | Substrate, guard rings, the dummies and the gates of the leakage dummies |

## Sizes

The sizes come from the solver (see [sizing.md](sizing.md)), which sets
MTK's finger width for weak inversion and MTN's for the ratio that keeps
the box TC of the output lowest over the corners under both resistor laws. They live in
one Tcl dict, `vgs_pair` in the generated `design/solved.tcl`, from which
`lasvo netlist` writes `netlist/vgs_pair.spice` and the generator draws the
layout, each after checking the dict.

| Device | Type | Finger W/L (um) | Fingers | S = W/L |
|---|---|---|---|---|
| MTK | `nfet_g5v0d10v5` | 6.04 / 20 | 4 | 1.208 |
| MTN | `nfet_01v8` | 6.075 / 1 | 48 | 291.6 |
| Dummy | `nfet_01v8` | 6.075 / 1 | 1 at each end | |
| Leakage dummy | `nfet_01v8` | MTN's | `leak` nf in each of two groups | |

A leakage dummy is a finger of MTN's width and length with drain and
source on DK and gate and body on VSS. The count comes from `lasvo solve`.
The sizes above hold none yet. For nf above 0, `lasvo netlist` writes 2 nf
devices `XL1`, `XL2` and so on under `* Leakage dummies`. Without `leak`,
or with nf 0, the netlist and the layout are exactly those of a dict
without leakage dummies.

These are the sizes from `lasvo solve` at commit d7deb91, which needs no
leakage dummy (`leak {nf 0}`). S_TN/S_TK is 241.39. MTN was 48 fingers of
10.93/4 um before, a row of 306.6 um; at 1 um its fingers are 6.075 um
wide and its drains leak half as much, so that the zero slope is placed
under both resistor laws without a dummy (see [sizing.md](sizing.md)).
The cell is 2281.5 um2. The starting sizes of `tests/cases/sizes/start_sizes.tcl` (MTN 20
fingers of 2/4 um, a ratio of 50) remain for the layout and sizes tests.
That ratio was far from zero TC: with 100 nA at 27 C following a PTAT law,
Delta V_GS at tt spans 447.3 to 459.3 mV from -40 to 125 C, a box TC of
161 ppm/C (the second review's case R2,
`tests/cases/review/pair_current_laws.sp`).

| Key | Meaning | Accepted |
|---|---|---|
| `mtk`, `mtn` | `w` and `l` of one finger in um, `nf` fingers | w 0.42 to 10 um for MTK and 0.42 to 20 um for MTN, l 0.5 to 20 um on the 5 nm grid, nf up to 64 |
| `groups` | number of MTK groups in the row | 1 to 4, and MTK nf must divide by it |
| `dummies` | dummy fingers at each end of the row | 1 or 2 |
| `leak` | `nf` fingers in each of the two leakage groups | optional, nf a whole number from 0 to 32 |

MTN nf must be a multiple of twice `groups`, so that the row is symmetric.

## Layout

The fingers stand in one row as groups, MTN, MTK, MTN, MTK, MTN, with half
as many MTN fingers in the end groups as in the middle one. Both devices
therefore share one centroid. Groups right of the centre are mirrored, so
each end of the row is an MTN source, and a dummy finger closes each end.
Each group sits in its own substrate ring, the rings share the bars between
groups, and an outer substrate ring surrounds the row.

The leakage dummies balance the junction leakage of MTN's drains, which all
sit on DN, with the same kind of junction on MTK's node DK. When the sizes
ask for them, a leakage group is placed at each end of the row, outside the
MTN end group and its dummy, so that the row stays symmetric about its
centre. Each group has nf + 1 diffusion columns of 0.29 um with MTN's finger
width, gate length and contacts, in its own substrate ring. Every column is
on DK and drops to the DK bus. Every gate is contacted below the row on a
local interconnect strip that joins the ring bars on both sides, so gates
and body are on VSS. A finger with drain and source on DK carries no channel
current and leaks only through its junctions, as MTN's drains do. The two
groups hold 4(nf + 1) drain halves of 0.145 um by W. No VSS column is placed
inside a leakage group, because an off finger between DK and VSS would leak
about 70 pA through its channel at 125 C (tt, with DK at MTK's 0.6 V).

Each MTK group lies whole inside one thick-oxide region (HVI), its fingers,
gate bar and gate contacts included, so that no gate poly crosses the
region's edge. The region is the inside of the group's ring, inset by
0.25 um. That keeps 0.25 um to the ring's tap and 1.16 um to the nearest
MTN finger, against the kit's least space of 0.18 um from HVI to thin-oxide
diffusion or tap.

Magic has no HVI layer to paint. It grows HVI 0.185 um around MV diffusion,
which would leave the gate bar and its contacts, 0.17 to 0.5 um above the
diffusion, outside. The generator therefore draws the region as Magic's
`MASKHINTS_HVI` property of the cell, which Magic writes to the GDS HVI
layer together with the grown region. Signoff's DRC passed the earlier
layout, whose gate bar crossed the edge, so the project's own test guards
the rule: `tests/layout.test` reads the written GDS with KLayout
(`tests/gdscheck.tcl`) and fails if any poly, diffusion, tap or contact
shape crosses the HVI edge, if fewer poly or diffusion shapes than MTK
groups lie wholly inside HVI, or if thin-oxide diffusion or tap comes within
0.18 um of it. It checks the solved and starting sizes and every sizes file
of the range below, and a planted patch that moves the region 700 nm in (`tests/faults/vgs_pair_hvi_shrunk.patch`)
shows that it catches a gate bar outside.

Sources and drains drop on metal 1 to four metal 2 buses below the row, and
each group's gate bar rises to one of two buses above it. The ports are
labelled on these buses, and VSS on the metal 1 of the outer ring.

## Range of the generator

Every sizes dict that the generator accepts should give a clean cell. Besides
the starting sizes, ten sizes in `tests/cases/sizes` were drawn with the
thick-oxide region above and passed through
`signoff run signoff/sc_vref.toml --only drc,lvs,pex` (signoff 1.6c). The
`range_*` sizes span the accepted range. The `wide_mtk_*` sizes lie near the
solver's sizes with MTK in weak inversion, and the `wide_mtn_*` sizes take
MTN fingers past the earlier limit of 10 um up to 20 um, because the solver
asked at the time for about 48 fingers of 14 um at L = 4 um (10.93 um since
commit 598e5e8). Each size was written into the `vgs_pair` dict of
`design/solved.tcl` in a scratch copy of the
repository, its netlist and layout were made with `lasvo netlist` and
`lasvo layout`, and the sign-off's cells were narrowed to `vgs_pair`. These
were runs outside CI on scratch copies at commit 1cf4349 with uncommitted
changes in the working tree, and `make check` does not repeat them. The
layout tests do draw all ten sizes and check their thick oxide.

| Sizes file | MTK W/L, nf | MTN W/L, nf | groups | dummies | Width x height (um) | Area (um2) | Wiring (fF) | Result |
|---|---|---|---|---|---|---|---|---|
| `range_smallest` | 0.42/0.5, 1 | 0.42/0.5, 2 | 1 | 1 | 11.53 x 8.91 | 102.7 | 10.2 | clean, match |
| `range_mixed_width` | 0.42/20, 4 | 10/0.5, 8 | 2 | 2 | 101.62 x 18.49 | 1879 | 116.8 | clean, match |
| `range_three_groups` | 3/1, 3 | 0.5/2, 6 | 3 | 1 | 36.57 x 11.49 | 420.2 | 38.4 | clean, match |
| `range_largest` | 10/20, 8 | 10/20, 64 | 4 | 2 | 1559.82 x 18.49 | 28841 | 1534.4 | clean, match |
| `wide_mtk_a` | 7/20, 4 | 8.75/4, 64 | 2 | 1 | 375.28 x 17.24 | 6470 | 463.1 | clean, match |
| `wide_mtk_b` | 9.5/20, 4 | 10/4, 64 | 2 | 1 | 375.28 x 18.49 | 6939 | 481.2 | clean, match |
| `wide_mtk_c` | 6/20, 4 | 9/4, 48 | 2 | 2 | 315.22 x 17.49 | 5513 | 378.8 | clean, match |
| `wide_mtn_a` | 7.3/20, 4 | 14.1/4, 48 | 2 | 1 | 306.64 x 22.59 | 6927 | 423.0 | clean, match |
| `wide_mtn_b` | 10/20, 4 | 20/4, 48 | 2 | 2 | 315.22 x 28.49 | 8981 | 485.9 | clean, match |
| `wide_mtn_c` | 0.42/20, 2 | 20/0.5, 4 | 1 | 1 | 52.90 x 28.49 | 1507 | 72.3 | clean, match |

The second of these first showed a short between DK, GK and SK, because the
source and drain straps of the narrower MTK rose to the height of the wider
MTN row and crossed the MTK gate bar. Each strap now stops at its own
group's diffusion. MTN fingers wider than 10 um needed no change to the
generator.

The leakage groups were checked in the same way as the sizes above, with
signoff judging every cell, in a scratch clone at commit fdd031e with
uncommitted changes in the working tree, on 2026-12-25. `leak_solved` is the
vgs_pair dict of `design/solved.tcl` at that commit with `leak {nf 9}`, and
`leak_small` is `range_smallest` with `leak {nf 1}`. Each dict was written
into the scratch `design/solved.tcl`, and the last two rows have no sizes
file. The devices are those that LVS matched, with 7 ports each time. The
layout tests draw `leak_solved` and `leak_small` and check their thick
oxide.

| Sizes | leak nf | Width x height (um) | Area (um2) | Wiring (fF) | Devices | Result |
|---|---|---|---|---|---|---|
| `leak_solved` | 9 | 387.26 x 19.42 | 7520.6 | 488.1 | 72 | clean, match |
| `leak_solved` with nf 1 | 1 | 318.62 x 19.42 | 6187.6 | 409.0 | 56 | clean, match |
| `leak_small` | 1 | 16.51 x 8.91 | 147.1 | 15.3 | 7 | clean, match |
| `range_largest` with `leak {nf 32}` | 32 | 2861.78 x 18.49 | 52914 | 2486.1 | 140 | clean, match |
| `range_mixed_width` with `leak {nf 2}` | 2 | 108.18 x 18.49 | 2000.3 | 129.6 | 20 | clean, match |

Note that Magic's extraction does not keep the drawn junction area of a
device whose drain and source are one net. In the extracted netlists of
the first two rows, the `ad` of the leakage devices on DK sum to one half
of the drawn area, and one device carries the whole drawn area again as
`as`, so DK's thin-oxide junctions total 1.5 times the drawn 4(nf + 1)
halves. A bench that reads the leakage from the extracted cell must allow
for that.

## Status

| Stage | State |
|---|---|
| Schematic | `netlist/vgs_pair.spice`, generated from `cells/vgs_pair.spice.in` and `design/solved.tcl` |
| Layout | `layout/vgs_pair.tcl` |
| DRC | clean in Magic and KLayout through signoff; thick oxide over each MTK group checked by `tests/layout.test` |
| LVS | 54 devices and 7 ports match |
| Extraction | 212.9 fF of wiring |
| Simulation | `zerotc` bench: the zero slope at each corner's predicted ratio within 0.45 to 1.61 C of 42.5 C under the flat resistor and 0.39 to 1.12 C under the drifting one, and box TC of Delta V_GS 19.8 to 47.0 ppm/C and 23.1 to 47.8 ppm/C (see [sizing.md](sizing.md)). At the drawn ratio the zero slope lies at 104.3 C (flat) and 1.9 C (drifting) at tt, from `lasvo review ratio_sensitivity` at commit d7deb91 on 2026-12-25 (sizing guide, Sensitivities), not from signoff |

The LVS, extraction and simulation figures are from `signoff run
signoff/sc_vref.toml` (signoff 1.6c) at commit d7deb91 on 2026-12-25.
