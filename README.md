# Lasvo

Lasvo is a Tcl sizing tool for nanopower voltage references on SKY130. It is
proved on the circuit that it sizes: a resistorless switched-capacitor
sub-bandgap reference of 1.0 V that draws under 1 uA, with its
beta-multiplier bias, trim, clock generator, layout and hand-over views.

The output of the reference is the difference between the gate-source
voltages of two diode-connected NMOS devices in subthreshold, a thick-oxide
`nfet_g5v0d10v5` (MTK) and a thin-oxide `nfet_01v8` (MTN), scaled by a
switched-capacitor amplifier. Lasvo characterises the devices and fits
their laws. At every corner it solves the ratio S_TN/S_TK that puts the
zero slope at 42.5 C, and then draws the one ratio that keeps the worst box
TC over the corners and both resistor laws lowest, with the capacitors sized
for 1.0 V. The drawn pair's zero slope therefore lies away from 42.5 C
(see the sizing guide, Sensitivities). The first cell in the repository is
that pair, `vgs_pair`, and the second its bias, the beta multiplier
`beta_bias`. The netlists and Magic Tcl layouts of both follow the solved
sizes. The third is the clock generator `clock_gen`, which divides the
external 10 kHz clock by two into the switch phases. Its layout generator
reads the sizes from its hand-written netlist.

![Layout of vgs_pair](doc/vgs_pair.png)

## Set-up

On a fresh machine with the tools below, run from the repository root:

    make
    make check

`make` runs the main job, which today characterises the devices at every
corner, fits their laws (see [doc/characterisation.md](doc/characterisation.md)),
solves the sizing (see [doc/sizing.md](doc/sizing.md)), writes the netlists
of the pair and the bias and draws the layouts of `vgs_pair`, `clock_gen`
and `beta_bias` into `build/gds/`. `make check` runs the Tcl tests, rebuilds every netlist and
layout from source, runs the sign-off and prints the open items. It prints
the wall time of each step.

You need `tclsh` with tcllib, `magic`, `netgen`, `ngspice`, `klayout`,
`signoff` and the sky130A PDK under `$PDK_ROOT`. CI installs the Debian
packages that are missing and checks the rest with `.ci/run`.

## Sign-off

The project needs the `signoff` command, installed on the machine. It runs
the kit's DRC and LVS through Magic, KLayout and netgen, extracts parasitics
and holds every figure against the locked specification in
`signoff/sc_vref.limits.toml`. The project's configuration,
`signoff/sc_vref.toml`, includes that file and names the cells. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which `make check`
prints. That list also holds every row, cell, fault and view that is not
built yet.

## Cells

| Cell | Contents | DRC | LVS | Area | Wiring capacitance |
|---|---|---|---|---|---|
| `vgs_pair` | MTK and MTN, interdigitated in one row, see [doc/vgs_pair.md](doc/vgs_pair.md) | clean | match | 2281.5 um2 | 212.9 fF |
| `beta_bias` | Cascoded beta-multiplier bias with its start-up, see [doc/beta_bias.md](doc/beta_bias.md) | clean | match | 12682 um2 | 909.9 fF |
| `cap_array` | C1, C2, C_SPL and trim capacitors | not built yet | | | |
| `clock_gen` | Divider by two and non-overlapping phases, see [doc/clock_gen.md](doc/clock_gen.md) | clean | match | 874.7 um2 | 133.2 fF |
| `sc_vref` | The whole reference | not built yet | | | |

The figures of `vgs_pair` are those of `signoff run signoff/sc_vref.toml`
(signoff 1.6c) on 2026-12-25 at commit d7deb91, and those of `beta_bias`
of the same command at commit 598e5e8, each
on the layout drawn from the solved sizes of `design/solved.tcl`. The figures of
`clock_gen` are from the same command on 2026-12-25 at commit 02319e2. The wiring capacitance is the sum of the
capacitors that Magic extracts between the cell's nets.

## Clock generator state

`clock_gen` keeps its divider state on the labelled node `Q`. Q at VDD is
phase 1 and Q at 0 is phase 2. A bench that starts from a preset holds CLK
low at the operating point, with its first rising edge one period after the
start, and sets Q together with the three delay outputs `YQ`, `Y1` and `Y2`
with `.nodeset` (phase 1: Q, YQ and Y2 at VDD, Y1 at 0; phase 2 the
reverse). The reasons are given in [doc/clock_gen.md](doc/clock_gen.md).

## Benches

Each bench is an ngspice deck or a command in `benches/` that signoff runs
on the extracted cells. `zerotc`, the command `benches/zerotc.tcl`, feeds
the pair from the predicted I_B(T) at each corner, under the flat and the
drifting bias resistor, and prints how far the zero slope of each law's
predicted ratio lies from 42.5 C and the box TC of Delta V_GS at the drawn
ratio (see [doc/sizing.md](doc/sizing.md)). `bias` compares the current of
`beta_bias` with the solver's prediction at each corner, through its post
script `benches/bias_post.tcl`, which also prints the voltage across each
device, `bias_line` runs the bias from 2.0, 3.3 and 5.0 V in one run and
prints each output's supply dependence and the match of IN to IK, and
`bias_start` times its start-up from a supply ramp of 10 us and of 1 ms
(see [doc/beta_bias.md](doc/beta_bias.md)).
`clock` drives `clock_gen` from a supply ramp, and its post
script `benches/clock_post.tcl` prints the timing and current figures.
`clock_preset` checks the preset state at the operating point. `clock_state`
is `clock` from a preset state, for runs outside CI such as

    signoff sim signoff/sc_vref.toml clock_state --corner ff_hot --at temp=-40 --at state=1

## Review decks

The decks in `tests/cases/review/` are the short runs behind the design
review's cases (see [doc/design_review.rst](doc/design_review.rst)). They
name the kit as `$PDK_ROOT`, which ngspice does not expand, so run them
through the deck runner, from any clone, with `PDK_ROOT` set:

    bin/lasvo review

It writes each deck with the kit's path and its relative includes resolved
into `build/review/DECK/`, runs ngspice there in batch with one thread, and
prints each `name = value` line. Without `PDK_ROOT` it stops with
`lasvo: PDK_ROOT is not set`. An ngspice error, a failed measure or a run
that prints no value stops it with the deck's name and log.

## Commands

| Command | What it does |
|---|---|
| `bin/lasvo characterise [--jobs N] [--corners A,B]` | Sweeps each device of `design/char.tcl` and the bias resistor over temperature at each corner of `signoff/sc_vref.limits.toml`, one ngspice for each corner, and writes `build/char/CORNER/DEVICE.csv`. Needs `PDK_ROOT`. |
| `bin/lasvo fit [--corners A,B]` | Fits the sweeps, one tclsh for each corner, and writes `build/fit/CORNER.tcl` and `build/fit/report.md`. A fit beyond a bound of `design/char.tcl` stops it, and no fit file is written. Sweeps made at other widths than the settings, or missing a temperature or a point that the settings ask for, are refused before any fit. |
| `bin/lasvo solve` | Sizes the reference from `build/fit` and `design/targets.tcl` into `design/solved.tcl`, under the characterised bias resistor and the kit's model card, and characterises MTK and MTN again where the sizing moves their widths. Every entry of the targets is checked, with the file and the value named, before anything is characterised or written. Needs `PDK_ROOT`. See [doc/sizing.md](doc/sizing.md). |
| `bin/lasvo netlist CELL` | Writes `netlist/CELL.spice` from `cells/CELL.spice.in` and `design/solved.tcl`, for `vgs_pair` and `beta_bias`. `clock_gen`'s netlist is written by hand. |
| `bin/lasvo layout CELL [--sizes FILE]` | Checks the sizes, draws CELL with Magic and writes `build/gds/CELL.gds`. A failed run leaves the previous GDS in place. `clock_gen` takes its sizes from `netlist/clock_gen.spice` and no `--sizes`. |
| `bin/lasvo render CELL` | Renders `build/gds/CELL.gds` to `doc/CELL.png` with KLayout. |
| `bin/lasvo review [DECK ...]` | Runs the review decks of `tests/cases/review/` with ngspice, each in `build/review/DECK/`, and prints their values. Needs `PDK_ROOT`. |
| `make test` | Runs the Tcl tests. The last line is `N passed, N failed`. |
| `make signoff` | Runs `signoff run signoff/sc_vref.toml`. signoff prints each group only when the group ends, so every 10 s the target prints the run folder that signoff last wrote. |
| `make check` | Runs the tests, the rebuild, signoff and the pending list, naming each step and how many follow, with the wall time of each. |

Tests that fail but are known misses are listed in `tests/misses` with their
reason. They are printed as misses and do not fail the run.

## Repository

| Folder | Contents |
|---|---|
| `bin/` | the `lasvo` command |
| `lib/lasvo/` | Tcl packages: the kit's location, text files, sizes, corners with their model lines and limits, model-card coefficients of the kit, netlist reader, ngspice deck runner, characterisation and fit, solver, netlist templates, zero-slope finder, drawing primitives, layout runner, rendering, waveform reading, the clock figures and the bias line figures |
| `design/` | the hand-written targets and characterisation settings, and the generated `solved.tcl` |
| `cells/` | SPICE templates of the generated netlists |
| `netlist/` | netlists of the cells, written apart from the layout |
| `layout/` | Magic Tcl generators |
| `benches/` | signoff benches, their post scripts and the zerotc command |
| `signoff/` | `sc_vref.toml`, the locked `sc_vref.limits.toml` and `pending` |
| `tests/` | Tcl tests and their helpers (the thick-oxide check of a GDS among them), `cases/` written by the project, `faults/` planted test bugs. No test input is taken from elsewhere, so there is no `fixtures/` folder. |
| `doc/` | cell notes, pictures and `design_review.rst` |
