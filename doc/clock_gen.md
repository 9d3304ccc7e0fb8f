# clock_gen

`clock_gen` turns the external 10 kHz clock into the switch phases of the
reference. A static flip-flop divides CLK by two, so phase 1 and phase 2
each last one whole clock period of 100 us, and the sampling phase is the
second half of phase 2. Every output has its complement, so that each
transmission gate gets an NMOS and a PMOS gate signal. All devices are
`g5v0d10v5` devices, the cell draws no bias current, and the netlist
`netlist/clock_gen.spice` is written by hand.

![Layout of clock_gen](clock_gen.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | External clock, 10 kHz, 0 to VDD, 20 ns edges |
| P1, P1B | output | Phase 1 for S1, S3 and S4 (P1 high and P1B low while on) |
| P2, P2B | output | Phase 2 for S2 and S5 |
| PS, PSB | output | Sampling phase for S6, the second half of phase 2 |
| VDD | supply | 2.0 V to 5.0 V |
| VSS | ground | Substrate and ground |

Each output is sized for a switch gate of about 100 fF and should drive
nothing else.

## Preset state

The divider's state node `Q` carries a label in the layout, as do the
outputs of the three delay stages (`YQ`, `Y1` and `Y2`). A bench that starts
from a preset must hold CLK low at the operating point, with its first rising
edge one whole period after the start, and set all four nodes with
`.nodeset`:

| Phase at the start | Q | YQ | Y1 | Y2 |
|---|---|---|---|---|
| Phase 1 | VDD | VDD | 0 | VDD |
| Phase 2 | 0 | 0 | VDD | 0 |

With CLK low the slave latch holds the state. With CLK high the master
latch holds it, and a preset of Q is overruled (test `clockpreset-5.2`). With
Q alone, ngspice could not solve the operating point of the extracted cell
directly, fell back to gmin stepping and dropped the preset. The
`clock_preset` bench holds this table at every corner.

## Operation

CLK enters through a long-channel inverter (L = 2 um), which keeps the
crowbar current of its 20 ns edges small. The divider is a master-slave
flip-flop of transmission gates with static feedback in both latches, clocked
by the two buffered copies of CLK. It toggles on the rising edge of CLK.

Three delay stages, `clk_delay`, set every time interval that must hold at
the fast corners:

| Stage | Input | What it delays |
|---|---|---|
| `XDQ` | the inverse of Q | the end of phase 2 after the rising CLK edge that ends the sampling phase |
| `XD1` | phase 1 | the start of phase 2 after phase 1 ends |
| `XD2` | phase 2 | the start of phase 1 after phase 2 ends |

The sampling phase is phase 2 gated with CLK low, so it starts at the
falling CLK edge in the middle of phase 2 and ends on the undelayed rising
edge. Phase 2 ends one delay later, which leaves S6 open before S5 leaves
its on level.

In each delay stage, the slow node S is charged through five PMOS devices
of 0.42/17 um in series, whose channels are also its load. A falling input
starts the charge, and a rising input discharges S at once. Only an NMOS
watches S, and the pull-up of its drain is off while S rises, so the slow
edge draws no crowbar current. Once the output starts to rise, two NMOS
devices latch the drain low, a series PMOS stops the charge and an NMOS
empties S. The chain therefore never charges further than the delay needs,
and no node of the stage floats at the operating point. The fastest case is
ff at 5.0 V and -40 C, not ff_hot, because the mobility of the chain rises
in the cold, and the slowest is ss at 2.0 V and 125 C.

Phase 1 starts two delays after the rising CLK edge, while it ends at once
on the edge that ends it. Phase 1 is therefore short by two delays and
phase 2 by none, which is the largest error of the phase length. The chain
length sets both ends of the trade: longer chains widen the gap at the fast
crossing and shorten phase 1 at the slow one. A second late-end stage for
phase 1 would halve the error. A trial of it with 20 um chains, run once with
`signoff sim` on its extracted cell and not kept, drew 19.2 nA at sf, 3.3 V
and 27 C, so it was left out.

## Results

The figures below are from `signoff run signoff/sc_vref.toml` (signoff 1.6c)
on 2026-12-25 at commit 02319e2, on the extracted cell with 100 fF on every
output. Each corner runs at its own supply and temperature, and the supply
current runs at 3.3 V and 27 C with the corner's process. The window starts
at 250 us and the current is averaged over the last two 200 us cycles of a
1.05 ms run.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| `clock_gap` (ns) | at least 50 | 145.8 | 310.6 | 98.2 | 285.5 | 112.5 |
| `clock_s6_margin` (ns) | at least 50 | 145.4 | 309.7 | 97.6 | 282.4 | 112.2 |
| `clock_phase_short` (us) | at least 99 | 99.706 | 99.373 | 99.802 | 99.425 | 99.773 |
| `clock_phase_long` (us) | at most 101 | 100.002 | 100.005 | 100.001 | 100.003 | 100.002 |
| `clock_sample_start` (us) | at least 40 | 49.854 | 49.685 | 49.903 | 49.712 | 49.888 |
| `clock_sample_length` (us) | at least 40 | 50.000 | 50.003 | 49.998 | 50.001 | 49.999 |
| `clock_supply_current` (nA), 3.3 V, 27 C | at most 20 | 16.54 | 16.25 | 17.00 | 17.18 | 16.54 |
| `clock_preset_high` | 1 | 1 | 1 | 1 | 1 | 1 |
| `clock_preset_low` | 2 | 2 | 2 | 2 | 2 | 2 |

The layout is 874.7 um2 with 133.2 fF of extracted wiring, of which 57.8 fF
lies on signal nets and the rest between VDD and VSS. It contains 107
devices.

## Supply current

Each switching capacitance draws C times VDD from the supply at its toggle
rate. At 3.3 V the 100 fF loads toggle at 5 kHz, the CLK nets at 10 kHz and
every other node at 5 kHz or less. The gate capacitance is 2.98 fF/um2
(toxe of 11.6 nm in the kit's models).

| Part | Hand calculation | Sum |
|---|---|---|
| Six 100 fF loads | 6 x 100 fF x 3.3 V x 5 kHz | 9.90 nA |
| Delay chains, three stages | 106 fF of channel each, charged by about 1.2 V from their rest near the PMOS threshold, 3 x 127 fC x 5 kHz | 1.91 nA |
| Gates on the CLK nets | about 9 fF x 3.3 V x 10 kHz | 0.30 nA |
| Gates of the divider, the non-overlap logic, the drivers' inputs and the delay stages | about 70 fF x 3.3 V x 5 kHz | 1.16 nA |
| Signal wiring from the extraction | 9.6 fF x 3.3 V x 10 kHz and 48.2 fF x 3.3 V x 5 kHz | 1.11 nA |
| Total | | 14.4 nA |

The extracted cell draws 16.54 nA at tt in the signoff run above, 15 % more
than the hand calculation, which leaves out the junction capacitance and the
crowbar current of each edge. A plain ngspice run of the schematic at tt
with the supply split by part, outside CI and not kept, gave 10.05 nA for the drivers with their loads, 2.66 nA for the
three delay stages, 1.37 nA for the rest of the logic and 0.30 nA for the
input inverter, 14.38 nA in all.

## Crossings outside the corners

The `clock` bench was run once on the extracted cell at the two crossings
that the corners leave out, with `signoff sim signoff/sc_vref.toml clock
--corner ss_cold --at temp=125` and `--corner ff_hot --at temp=-40`. The
`clock_state` bench repeated each with the divider preset to each state
(`--at state=0` and `--at state=1`). These runs are not part of CI.

| Crossing | Start | gap (ns) | S6 margin (ns) | shortest phase (us) | longest phase (us) | sampling start (us) | sampling length (us) |
|---|---|---|---|---|---|---|---|
| ss, 2.0 V, 125 C | ramp | 415.5 | 415.9 | 99.162 | 100.010 | 49.579 | 50.004 |
| ss, 2.0 V, 125 C | phase 2 | 415.5 | 416.0 | 99.162 | 100.010 | 49.579 | 50.004 |
| ss, 2.0 V, 125 C | phase 1 | 415.5 | 415.9 | 99.162 | 100.010 | 49.579 | 50.004 |
| ff, 5.0 V, -40 C | ramp | 59.3 | 59.2 | 99.880 | 100.000 | 49.943 | 49.998 |
| ff, 5.0 V, -40 C | phase 2 | 59.3 | 59.2 | 99.880 | 100.000 | 49.943 | 49.998 |
| ff, 5.0 V, -40 C | phase 1 | 59.3 | 59.2 | 99.880 | 100.000 | 49.943 | 49.998 |

Every row holds at both crossings. The gap at ff, 5.0 V and -40 C is the
smallest timing margin of the cell, and the shortest phase at ss, 2.0 V and
125 C the second smallest. With chains of 20 um devices (commit c6bfee2) the
same run gave a shortest phase of 98.895 us there, a miss, which set the
chain length to 17 um.

## Status

| Stage | State |
|---|---|
| Schematic | `netlist/clock_gen.spice`, written by hand |
| Layout | `layout/clock_gen.tcl` |
| DRC | clean in Magic and KLayout through signoff |
| LVS | 107 devices and 9 ports match |
| Extraction | 133.2 fF of wiring |
| Simulation | the `clock` and `clock_preset` benches at every corner, on the extracted cell |
