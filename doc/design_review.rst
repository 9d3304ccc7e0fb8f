Design review
=============

Lasvo sizes a nanopower switched-capacitor sub-bandgap reference on SKY130,
biased by a subthreshold beta multiplier. Before any design work was done,
the plan was checked for failures in ordinary operation at the typical
corner, at the limits and mode changes, and against the budgets. These
checks are recorded in the design review of the plan. Each of its eight
findings changed the plan. The table gives the failing case behind each
finding, the fix, and the test or run that will catch the failure if it
returns. Use it to see which of those checks you can already run and which
part of the tool will add the rest.

.. list-table::
   :header-rows: 1
   :widths: 4 14 34 7 24 17

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - A 10 nA copy cannot recharge C1 within a phase
     - A trim LSB of one unit at 0.6 % forced C1 up to 167 units (5.8 pF).
       Phase 1 then has to move 2.7 pC (5.8 pF at 0.47 V), while a 10 nA
       copy delivers 0.5 pC in 50 us. At tt the MTK node reached only
       0.44 V by the end of phase 1 instead of its DC value of 0.82 V, and
       V1 came out near 0.2 V.
     - high
     - C1 is about 1.5 pF and the trim uses 2 um units. Each device carries
       100 nA, mirrored by about 4 from a 25 nA core. The solver refuses a
       sizing that breaks (C1 + C_p) ΔV_GS ≤ I_pair T_phase / 5 at the
       slowest corner.
     - Built for the solver. ``lasvo solve`` refuses a sizing that breaks
       the inequality at any corner, with all trim on (the solved C1 of
       26 units leaves a margin of 2.48 at ss_cold). Tests ``solve-2.5``
       and ``solve-2.6`` of ``tests/solve.test`` hold a charge 0.1 % past
       and short of the allowance, and ``solve-3.1`` and ``solve-3.2`` a
       whole sizing 1 % past and short of the ss_cold margin. The
       transient at ss_cold that prints the C1 plate's error is not built
       yet; it needs ``sc_vref``.
   * - 2
     - The sampler passes the amplifier's slew to the filter
     - With S6 closed for the whole of phase 2, the filter sees V1 ramp up
       from 0 V and loads the stage. VREF settled at 0.872 V at 27 C, which
       is 12.6 % low and beyond the trim range, and moved by 23 mV over
       temperature (160 ppm/C). With S6 closed for the last 10 us only,
       VREF was 1.0133 V against 1.0134 V at V1.
     - high
     - The clock generator adds a late sampling phase. It first covered the
       last 10 us of phase 2. It is now the second half of phase 2, after
       the change to a divider recorded below.
     - Built for the clock. The ``clock`` bench of signoff runs on the
       extracted ``clock_gen`` at every corner and holds the sampling phase
       inside phase 2 (rows ``clock_sample_start``,
       ``clock_sample_length`` and ``clock_s6_margin``) with non-overlap
       (``clock_gap``). The tc row of signoff will cover the output once
       ``sc_vref`` exists.
   * - 3
     - Bench windows are shorter than the settling of the filter
     - Four sections of 10 MOhm and 10 pF gave a slowest mode of 1.1 to
       1.6 ms. Preset to 1.000 V at fs_hot, where the output is 1.057 V, a
       Fourier window of 20 ms read -29.2 dB on a circuit with no supply
       sensitivity. A preset shared by all temperatures made a curve of
       150 ppm/C read about 80 ppm/C.
     - high
     - Every run is preset from its own first pass of 0.3 ms, and the
       Fourier analysis uses the last period only. Every run prints the
       drift of VREF over its last millisecond and fails above 0.1 mV. The
       slowest mode of the filter is at most 0.5 ms.
     - Not built yet. The bench tests will add a run with a deliberately
       wrong preset that must fail the drift check, and a hand calculation
       of the slowest filter mode compared with one simulation.
   * - 4
     - Switches that pass 1.0 V are four times slower at exactly 2.0 V
     - A transmission gate of 2 um and 4 um by 0.5 um passing 1.0 V at ss
       and -40 C has 12.8 MOhm at 2.00 V against 3.2 MOhm at 2.05 V. S5
       then settles with a time constant of at least 24 us, and V1 ends a
       phase about 15 % short. In the psrr bench at ss_cold the switch
       resistance changes twelvefold over the 100 Hz supply swing.
     - high
     - S1, S3, S5 and S6 are sized at 2.00 V, ss and -40 C for the voltage
       each one passes. S5 is about four times wider than the others.
     - Not built yet. The signoff benches will add a switch settling run
       at ss_cold and 2.00 V that prints the error of V1 at the end of
       phase 2. The line and psrr rows at ss_cold cover the supply
       dependence.
   * - 5
     - The zero-TC row had no defined point at four corners and was too
       sensitive to I_B
     - With the ratio solved at tt, the slope of ΔV_GS kept one sign from
       -40 to 125 C at ss (+12 to +17 uV/K), ff, sf and fs, so those
       corners had no zero-TC temperature at all. At tt the zero-slope
       point moved about 6.4 C for each 1 % of error in I_B, so a bias
       prediction inside its own 25 % row could still break the 15 C
       limit.
     - high
     - For each corner the tool predicts the ratio S_TN/S_TK that puts the
       zero slope at 42.5 C. The zerotc bench feeds the pair from the
       predicted I_B(T), places that ratio on the simulated curve and
       prints 999 where the curve has no zero slope.
     - Built. The ``zerotc`` bench of signoff runs on the extracted
       ``vgs_pair`` at every corner and holds row ``zero_tc_placement``
       (4.0 to 11.6 C at commit 75b5b14, see ``doc/sizing.md``). Tests
       ``solve-5.1`` to ``solve-5.11`` of ``tests/solve.test`` check the
       zero-slope finder on a parabola with its vertex worked by hand, on
       curves with no zero slope (999) and on short or garbled sweeps.
   * - 6
     - The facts on the bias resistor were wrong
     - The body of ``res_xhigh_po`` is 2.0 kOhm per square of effective
       width, not 2.6, and its model card gives a tc1 of -1.47e-3 per C.
       For 0.35 by 100 um the ``libs.tech/ngspice`` library gives 635 kOhm
       at -40 C and 504 kOhm at 125 C. The combined library, which signoff
       uses, gives 737 kOhm at both, because its body is a behavioural
       resistor and ngspice 45 drops the coefficient.
     - medium
     - The tool characterises with the combined library, as signoff
       simulates. The datasheet also states the tc figure with the
       resistor of the other library, from a run outside CI.
     - Built for the characterisation. ``lasvo characterise`` loads the
       combined library with the corner's resistor section, and test
       ``fit-1.3`` of ``tests/fit.test`` compares its R at 27 C with a hand
       calculation from the model card (737381 ohm).
       ``doc/characterisation.md`` states the resistor's temperature
       dependence in both libraries. The datasheet's tc figure with the
       drifting resistor is not built yet.
   * - 7
     - The simulation budget did not fit
     - The first list of benches came to about 1.2 s of simulated time. At
       about 3 s per simulated millisecond for 90 devices, that is 60
       CPU-minutes, or 30 minutes on 2 cores, before three extractions and
       both DRC decks.
     - medium
     - Two trim runs per sample, a separate stress bench of 3 ms, a faster
       filter and noise at tt only bring the total to about 1.07 s and 53
       CPU-minutes. The whole signoff run is budgeted at 45 minutes on
       2 cores.
     - Partly built. ``make check`` prints the wall time of each of its
       steps (test, rebuild, signoff and pending) in the CI log. A wall
       time for each bench is not built yet and will come with the signoff
       benches.
   * - 8
     - The C2-doubled fault could not be caught as planned
     - With C2 doubled, VREF is near 0.50 V and the trim rule asks for
       about 167 steps. The neighbour check then asks for code 16, which
       no TRIM setting can give. The ngspice error voids the run, and
       signoff counts a void run as no catch. A C2 doubled in the layout
       alone fails LVS before any spec row.
     - medium
     - The fault patches the C2 unit count in ``design/solved.tcl`` with
       ``build = "make"``, so schematic and layout change together. The
       trim search is clamped to 0 to 15, and the fault names
       ``spec:trimmed_output``.
     - Not built yet. The planted faults will add the C2-doubled entry,
       and the solver tests will add a trim-rule case with a code just past
       each end of the range.

Cases from the second review
----------------------------

A second reading of the plan and the specification gave three more cases.
Each was run in the shortest form that shows it, on 2026-12-25 outside CI.
The decks are kept in ``tests/cases/review/`` and run with
``bin/lasvo review``, with ``PDK_ROOT`` set. All three parts that they
concern are not built yet, so each case stands in ``signoff/pending`` with the
rule that the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 4 20 36 8 32

   * - No.
     - Case
     - What the run showed
     - Severity
     - Rule for the part, and state
   * - R1
     - The start-up row cannot fail, because settling is measured against
       the run's own last value and the run lasts exactly the limit.
     - Held. An output that rises towards 1.0 V with a 20 ms time constant
       ends the 20 ms run at 0.631 V and counts as settled at 19.66 ms
       (``startup_slow_rise.sp``), so the row would pass 37 % low.
     - high
     - The startup bench takes its final value from a preset run at the
       same corner, runs past 20 ms and prints 999 unless VREF is within
       1 % of that value by 20 ms. Not built yet, listed as
       ``planned:case:startup_final_value``.
   * - R2
     - The zero-TC ratio is sized for a flat resistor, while silicon is
       expected to follow the drifting one.
     - Partly held. The combined library keeps 737 kOhm from -40 to 125 C,
       while the 0p35 cell of the ``libs.tech/ngspice`` library falls from
       635 to 504 kOhm (``resistor_combined.sp``, ``resistor_ngspice.sp``).
       On the sized pair at tt with a ratio of 50, the drifting resistor
       adds 8.0 mV of span to Delta V_GS, or 107 ppm/C, against 6.7 mV
       and 85 ppm/C in the case (``pair_current_laws.sp``). The ratio range
       of 40 to 54 did not hold for this pair at 100 nA. Its zero-slope
       ratio under a PTAT current is about 29 at every corner, and about 21
       at tt with the drifting resistor.
     - high
     - The solver picks the ratio midway between the optima for the two
       resistor models, and the tc row must hold at all five corners with
       both models before a release. Not built yet, listed as
       ``planned:case:resistor_drift``.
   * - R3
     - The trim cannot bring a slow-fast part to 1.0 V, and the trim bench
       runs at tt only.
     - Held for the plan's geometry, where Delta V_GS is 0.443 V at sf
       against 0.470 V at tt and code 15 of a 0.6 % step reaches 0.982 V.
       On the sized pair at 100 nA, sf is 3.9 % low and fs 3.9 % high
       (``pair_corners.sp``). Code 15 then reaches 1.0015 V at sf, which
       leaves no room for mismatch. A step of 0.95 % covers -7.6 % to
       +6.7 % with at most 0.48 % of quantisation.
     - high
     - The trim step is about 0.95 % of C1, its range is centred on the
       corner spread, and the trimmed output is also checked at ss, ff, sf
       and fs. Not built yet, listed as ``planned:case:trim_reach``.

Clock change
------------

Finding 2 first asked for a late sampling window made by an analog delay.
Such a delay needs a time reference at nanoampere current, so it either
draws a bias current or moves several times over process, supply and
temperature. The clock generator now divides the external 10 kHz clock by
two with a static thick-oxide flip-flop. Phase 1 and phase 2 each last one
whole period of 100 us, and the sampling phase is the second half of
phase 2. A later review of that change gave four more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 20 36 8 32

   * - No.
     - Case
     - Failing case
     - Severity
     - Covering test or run, and state
   * - C1
     - The S6 margin and the non-overlap gap rested on gate delays
     - A plain divider with a NOR non-overlap stage ended S6 and phase 2
       within 1 ns of each other at tt, and drew 25.7 nA with loaded
       outputs that drove further gates.
     - high
     - Built. The end of phase 2 and each phase's start wait for a
       long-channel delay stage whose slow node drives no crowbar path
       (``doc/clock_gen.md``). In ``signoff run`` at commit 02319e2 the rows
       ``clock_s6_margin`` and ``clock_gap`` hold at every corner on the
       extracted cell, at least 97.6 ns at ff_hot, and
       ``clock_supply_current`` holds at 17.18 nA or less at 3.3 V and 27 C
       at every process. The fastest case, ff at -40 C and 5.0 V, lies
       outside the corners and was run once as a crossing, with a gap of
       59.3 ns (``doc/clock_gen.md``).
   * - C2
     - The post-filter was sized as if S6 drove it all the time
     - Four sections of 5 MOhm and 10 pF had a slowest mode of 1.19 ms with
       the switched S6.
     - medium
     - Not built yet. It comes with the post-filter, as a hand calculation
       of the switched filter's slowest mode against one simulation, and is
       listed as ``planned:case:switched_filter``.
   * - C3
     - The second pass of a preset run could start in phase 2
     - Both passes start from the same operating point, so the divider
       starts in the same state each time, and a start in phase 2 left V1
       near a rail.
     - high
     - First half built. The ``clock_preset`` bench runs two copies of the
       extracted ``clock_gen`` with ``.nodeset`` at each value of the state
       node ``Q``, at every corner. Q at VDD gives phase 1 and Q at 0 gives
       phase 2 (rows ``clock_preset_high`` and ``clock_preset_low``). The
       outputs of the three delay stages (``YQ``, ``Y1`` and ``Y2``) must be
       preset with Q. With Q alone, the operating point of the extracted cell
       at tt fell back to gmin stepping, which drops the preset, and both
       copies came up in phase 2. The preset also holds only while CLK is low
       at the operating point, when the slave latch holds the state. With
       CLK high the master latch holds it, and the schematic at tt with Q
       preset to 0 still comes up in phase 1 (test ``clockpreset-5.2``).
       Preset benches must therefore start with CLK low and its first rising
       edge one period later. The second half, a preset run of the whole
       reference, is not built yet and is listed as
       ``planned:case:preset_in_phase2``.
   * - C4
     - The simulation budget left out the first passes of preset runs
     - About 285 preset runs with first passes of 0.5 ms added 0.14 s of
       simulated time.
     - medium
     - Not built yet. It comes with the preset benches of ``sc_vref``.

Review of the assembly
----------------------

After the tool, the bias and the clock had landed, the plan for assembling
the reference was checked again before any of it was built, with runs of
the landed cells at their supply ends and crossings, the tool's prediction
at other targets, and bad input. The findings that concern the bias, the
sensing pair and its sizing are below. The others come with the parts that
they concern.

.. list-table::
   :header-rows: 1
   :widths: 4 20 36 8 32

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, and covering test or run
   * - A1
     - The bias alone used the whole line budget
     - The extracted plain beta multiplier gave I_B of 16.93 nA at 2.0 V and
       22.46 nA at 5.0 V at ss_cold (24.82 and 31.03 nA at tt), 7.4 to
       9.5 %/V in ln I. With Delta V_GS moving 24.2 to 37.7 mV for each
       factor e of the pair current, that gave about 0.52 %/V of line
       regulation at the output, against the limit of 0.5 %/V.
     - high
     - Built. ``beta_bias`` has low-voltage cascodes on M1, M2, the mirror
       and every output, with their gates from resistors in the core's own
       branches, sized by the solver in U_T and held to 0.3 V of headroom
       from 2.0 to 5.0 V. The own rows ``bias_line`` (0.45 to 0.58 %/V,
       limit 2.0 %/V) and ``bias_match`` (IN within 0.12 % of IK, limit
       0.2 %) hold it at all five corners on the extracted cell, and
       ``tests/biasline.test`` compares the bench with three operating
       points. With the weak-inversion pair this predicts 0.015 to
       0.025 %/V of line regulation from the bias (beta_bias guide,
       section Supply).
   * - A2
     - MTK in moderate inversion doubles every current sensitivity
     - With MTK of two 2/20 um fingers at 100 nA, Delta V_GS moved
       39.7 mV for each factor e of the pair current at 27 C, against
       16.5 mV with MTK 20/20 um, near (n_K - n_N) U_T.
     - high
     - Built. The solver sizes MTK's fingers for an EKV inversion
       coefficient of at most 0.3 at the highest pair current of every
       corner and law (4 fingers of 6.04/20 um, at most 0.300 at sf_cold).
       The predicted change is 17.6 mV for a factor e at tt and 27 C.
       ``tests/sensitivity.test`` draws and extracts the pair and compares
       that prediction with a simulation of the extracted pair at two
       currents. ``tests/laws.test`` checks the inversion coefficient by
       hand and the width rule just past its target.
   * - A3
     - No single ratio of the landed pair held both resistor laws
     - With the model card's tc1 on the bias resistor, the extracted pair at
       tt had no zero slope from -100 to 200 C and 116 ppm/C at the drawn
       ratio. The optimum moved to about 0.67 times the flat one, and the
       flat optima spanned 26.8 to 36.8 over the corners.
     - high
     - Built for the solver. It predicts the box TC of Delta V_GS at every
       corner under both laws, draws the one ratio that minimises the worst
       of the ten (108.58, worst 42.3 ppm/C flat and 42.1 ppm/C drifting)
       and refuses a flat-law worst above the tc row's 100 ppm/C. The
       ``zerotc`` bench holds the ten figures on the extracted pair (own
       rows ``pair_tc`` and ``pair_tc_drift``, 17.2 to 42.4 ppm/C, within
       0.21 ppm/C of the prediction) and places the drifting law's optimum
       (own row ``zero_tc_placement_drift``, 0.1 to 6.2 C). The cascoded
       bias of finding A1 took the supply out of the current's temperature
       law: I(125 C)/I(-40 C) is now 1.568 to 1.587 at 2.0 and 5.0 V at
       every corner. Tests ``solve-3.*`` hold the refusal and the ten figures. The
       tc bench with the drifting resistor is not built yet and stays in
       ``signoff/pending`` as ``planned:case:resistor_drift``.
   * - A9
     - The zero-TC prediction was biased and could void its bench
     - The prediction was 4 to 12 C high at every corner, and at one
       corner a nearly flat curve with three slope sign changes made the
       bench exit.
     - medium
     - Built. The cause was the fit's residual at the operating density,
       which drifted by about 3 uV/K. The fit now tables the sweep's
       residual and adds it to V_GS, and the bench takes a fresh operating
       point at each temperature (``doc/sizing.md`` lists the attempts).
       The finder gives a temperature or 999 on any sweep, tested on
       rippled curves in ``tests/zerotc.test``. The weak-inversion pair of
       finding A2 has almost no curvature under the flat law, so the
       specification's row ``zero_tc_placement`` is missed (999 at all five
       corners with the sizing of the cascoded bias) and stands in
       ``signoff/pending`` with that reason.
   * - A10
     - Bad input reached the sizing
     - A sweep cut to 3000 of 7213 lines was fitted without a message and
       changed ``design/solved.tcl``. A negative pair current overwrote
       ``build/char`` and ``build/fit`` before it was refused. An output of
       0 V and a zero-TC temperature of 500 C stopped with raw Tcl errors,
       and a misspelt key stopped without naming its file.
     - medium
     - Built. ``lasvo fit`` counts every sweep's points and temperatures
       against ``design/char.tcl`` before it fits, and ``lasvo solve``
       checks every entry of ``design/targets.tcl`` against a schema, with
       the file, the entry and the value named, before anything is
       characterised or written. The settings name an unknown or missing
       key with the file. ``tests/input.test`` runs each bad input of the
       failing case through the command line in a copy of the repository and checks
       that ``design/solved.tcl``, ``build/char`` and ``build/fit`` keep
       their checksums (``input-1.*`` the sweeps, ``input-2.*`` the
       targets and settings), and holds each limit of the targets just
       inside and just past (``input-3.*``).

Review of the weak-inversion pair
---------------------------------

Runs outside the project at commit fdd031e, with the zerotc bench's own
current tables, looked for the cause of the flat law's missed zero-TC
placement and at the tool's simulator settings.

.. list-table::
   :header-rows: 1
   :widths: 4 20 36 8 32

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, and covering test or run
   * - A11
     - MTN's junction leakage gives the flat-law curve a second turn
     - At the flat law's predicted ratio Delta V_GS had a maximum at 36 to
       47 C and a minimum at 48 to 95 C, and the finder gave 999 at all
       five corners. The 48 MTN fingers of 10.93/4 um leaked 1.61 nA at
       125 C (1.3 to 1.5 % of the pair current), which lowered V_GS,N by
       0.737 mV at 125 C at tt.
     - high
     - Built. The characterisation sweeps each finger's junction leakage
       and the solver sizes a leakage dummy on DK from it. At 4 um no count
       left both laws one turn (see T4), so MTN is drawn at 1 um, where its
       drains leak 0.93 nA at 125 C and the solver needs no dummy. The
       extracted pair of commit d7deb91 places the zero slope within
       1.61 C of 42.5 C at every corner under the flat law and within
       1.12 C under the drifting law (``zero_tc_placement`` and
       ``zero_tc_placement_drift``). ``tests/leakage.test`` holds a
       simulated finger's leakage to a hand calculation from the kit's
       junction parameters.
   * - A14
     - The tool characterised in another simulator mode than signoff judges in
     - signoff sets ``ngbehavior=hsa``, the tool's own runs did not. At
       ss_cold the mode lowered MTN's V_GS by 31 to 38 uV and moved MTK by
       less than 1 uV, and pair_tc at ss_cold was 42.41 ppm/C with it and
       42.50 without.
     - medium
     - Built. Every ngspice run of the tool writes the kit's mode, read from
       its spinit, into the run folder's ``.spiceinit``.
       ``tests/mode.test`` compares one V_GS point of MTN at ss_cold from
       the tool's run folder with ``signoff sim`` (0.06 uV apart) and shows
       that a run without the mode differs by 30.4 uV.
   * - T4
     - A dummy balanced at equal currents leaves two turns at two corners
     - The bench judges each predicted ratio by scaling MTN's current, so
       MTN's leakage share there differs from the drawn ratio's. With 32
       drain halves ss_cold kept turns at 45 and 95 C and fs_hot at 40 and
       85 C.
     - high
     - Built. The solver takes the fewest dummy fingers that leave the
       curve of each law one turn at every corner's own ratio, at least
       3 uV/K clear of it at 125 C (``tests/solve.test``, ``solve-6.*``).
       With MTN at 4 um, 40 halves placed the flat law at every corner but
       gave the drifting law a second turn at every corner, and the scan
       found no count for both, which led to MTN at 1 um (attempts 2 and
       3 in the sizing guide's "Attempts at the zero-TC placement").
