Design review
=============

The plan was reviewed before design work against the product specification. Each row below is a failing case
that the reviewers worked in numbers, the fix taken into the plan, and the test or run that now covers it. Rows
SR1 to SR4 come from a second reading of the plan. Where a result is not met yet it is also listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Rd across C1 leaves an s-term in the notch numerator, so the notches take the poles' damping (10 to
       20 dB deep, 5.4 dB peaking, 25 dB at 1.3125 fc).
     - high
     - Rd across C2, Cz uncrossed into the same integrator (``spice/biquad.spice``).
     - ``benches/notch.sp`` prints each biquad's notch depth (project row ``notch_depth``); rows
       ``attenuation_4m``, ``ripple_4m``, ``ripple_1m``. The first cut's notches of 33.6, 30.5 and 39.9 dB at tt
       were filled by the lead capacitor, which RV7 mends.
   * - DR2
     - The ramp written as α·R_t·C_t/M gives Nt of about 2.
     - high
     - 10:1 divide-down mirror, t = α·N·R_t·C_t.
     - The ``ramp`` bench of ``signoff/calfe.toml`` times the drawn block's ramp against 6.25 µs scaled by the
       corner's unit R·C (row ``ramp_tracking``, see RV2). Row ``function_tt``.
   * - DR3
     - Minimum-length array switches have almost no overdrive at slow, so Ron grows 5 to 8 times and R_t, which
       has no switch, stops tracking.
     - high
     - 0.5 µm switches sized to 0.3 % of their string at slow (W = 1330/n µm).
     - ``benches/switch_ron.sp`` prints Ron over its resistor for every resistor switch at slow (project row
       ``switch_ron``, 0.278 % at worst, met); rows ``cutoff_error_4m``, ``cutoff_error_1m``.
   * - DR4
     - A minimum-length reset switch leaks 5 nA at fast, 1.2 % of Nt.
     - medium
     - Thick-oxide reset switch, leakage under 0.3 nA at fast.
     - The first ramp deck, since replaced, printed the leakage over the ramp current (0.0004 % at tt; at fast
       it ran only on a later rework of the front end, 0.016 %, since the deck held its own temperature). The
       ``ramp`` bench of ``signoff/calfe.toml`` now prints it on the drawn block (row ``ramp_reset_leak`` at
       fast); row ``cutoff_error_4m`` (1.17 % at fast, met).
   * - DR5
     - Comparator, amplifier and mirror mismatch sum to 2.0 % at 3σ against a 1.0 % share.
     - medium
     - Threshold 2/3·vref, pairs sized for σ ≤ 0.5 mV, mirror units of about 100 µm².
     - Row ``cutoff_error_4m_mismatch`` (10 samples at tt, 1.10 % at worst, met).
   * - DR6
     - Count quantisation, code rounding and integer N0 sum to 6.8 %.
     - medium
     - Half a count added to Nt, N0 with three fractional bits.
     - ``tests/ctrl/tb_cretau_ctrl.sv`` sweeps Nt 150 to 265 and checks every code within 0.5 LSB.
   * - DR7
     - The old count window passed clamped codes, and a comparator that never trips wrapped the counter.
     - medium
     - Nt accepted in 150..265, codes outside 1..127 flagged, counter stops at 320 with ``cal_fail``.
     - ``tests/ctrl/tb_cretau_ctrl.sv`` cases Nt = 149, 150, 265, 266 and no trip.
   * - DR8
     - With the clock stopped, a band change kept the other band's codes.
     - low
     - Both bands computed in one pass, ``band`` selects a stored set.
     - ``tests/ctrl/tb_cretau_ctrl.sv`` band change; ``calibrate`` measures both bands from one count.
   * - DR9
     - Biquad 3's output OTA needs about 1 mA in its second stage alone.
     - medium
     - OTAs 2 × 0.7, 2 × 0.8, 2 × 1.2 mA.
     - Rows ``stability_diff`` and ``supply_current``: 60.5° worst loop margin at tt and slow, 5.67 mA at tt,
       both met.
   * - DR10
     - Fixed lead capacitors move Q3 by ±3.1 % over corners.
     - low
     - Lead capacitors are 5-bit arrays scaled by 200/Nt like the others.
     - Rows ``ripple_4m``, ``ripple_1m`` at slow and fast.
   * - DR11
     - The CI time was budgeted at 60 CPU minutes.
     - medium
     - 200 CPU minutes, whole-circuit run timed at slow first.
     - ``.ci/run`` prints its wall time. The whole-circuit run was first timed at tt, not at slow: over 30
       minutes with the sparse solver, which led to KLU and a shorter record.
   * - DR12
     - The noise estimate was low.
     - low
     - Estimate restated to about 57 nV/√Hz, stretch row expected unmet.
     - Stretch row ``noise`` at every corner: 27.7 nV/√Hz at tt, 29.5 at fast, from ``.noise`` with the kit's
       resistor noise present, so it reads below the estimate.
   * - SR1
     - The die counts at −40 °C and warms to 85 °C with its codes held: rppd rises 2.1 % and the cutoff falls
       by as much, which no budget share covers.
     - high
     - Not fixed in this cut. The drift is measured.
     - ``calibrate`` prints ``error_drift_4m_pct`` and ``error_drift_1m_pct`` at the other temperature
       extreme with the stored codes; project rows ``cutoff_drift_4m``, ``cutoff_drift_1m``. Worst 2.43 %
       (count at 85 °C, fast, measured at −40 °C), met, because the filter's own error is small; the budget has
       not been redone.
   * - SR2
     - With every OTA output at the supply the PMOS pairs are off and a CMFB that steers only the first stage
       cannot recover.
     - high
     - The CMFB acts on the output stage, so it pulls the outputs down with the input pair off.
     - ``benches/latch.sp`` starts with every output at the supply; project row ``startup_latched``, 2.69 µs at
       slow, met.
   * - SR3
     - ``atten_db`` alone passes a filter with a badly wrong cutoff or no signal.
     - medium
     - ``system`` also measures the 3.25 MHz gain and the attenuation relative to it.
     - Project rows ``function_passband`` (3.25 MHz within 1 dB of 0 dB) and ``function_relative``: −0.16 dB
       and 41.5 dB at worst, both met.
   * - SR4
     - A band change after calibration has no clock to act on.
     - medium
     - ``band`` selects the stored set combinationally.
     - ``tests/ctrl/tb_cretau_ctrl.sv`` stops the clock after ``cal_done`` and changes ``band`` both ways.

Review of the first cut
-----------------------

The first whole circuit was read as netlists and waveforms and run outside CI, one bench at one corner, with
trial copies that changed one thing each. Rows RV1 to RV11 are its findings and what now covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV1
     - At ss transistors with bcs passives, 1.08 V, −40 °C, the ramp started 2 µs after ``cal_en``, before the
       V-to-I loop settled: count 175, cutoff error 6.74 % and 7.92 %. The count moved by +1.2 % at slow.
     - high
     - ``cal_en`` rises on the first start-up cycle, 383 periods (11.97 µs) before ``cal_rst`` falls
       (``rtl/cretau_ctrl.sv``); the controller bench checks both times.
     - Project row ``ramp_settle_shift`` of ``signoff/calfe.toml`` (controller's release against a release from
       a settled loop, ±0.2 %): −0.001 % (tt), 0.000 % (slow), +0.012 % (fast) on the extracted block, met. ``calibrate`` at the crossing that found it (ss, bcs passives, 1.08 V, −40 °C): count 163, 0.56 % and 0.14 %, met (design notes, Crossings).
   * - RV2
     - The ramp deck set its own models, temperature and supply, named no row, and computed the formula for 94
       units against the 92 built.
     - high
     - ``benches/ramp.tcl`` takes the corner from sign-off and measures one ``ures`` and one ``ucap`` at the
       corner and at the kit's typical sections.
     - Locked row ``ramp_tracking`` and project rows ``ramp_settle_shift`` and ``ramp_reset_leak`` of
       ``signoff/calfe.toml``: ``ramp_tracking`` +0.17 % (tt), −0.62 % (slow), +1.35 % (fast) on the extracted block after C_t went to 89 units; ``ramp_reset_leak`` 0.018 % at fast. All met.
   * - RV3
     - Supply rejection 30.2 dB at the worst of 12 samples in the 1 MHz band. Ripple reached the summing nodes
       through the ON switches' channel capacitance and the input pairs' Cgs.
     - high
     - The code drivers run from a rail fed from vdd through 100 kΩ with about 20 pF of thick-oxide NMOS, and the input pair bodies from a well node fed through 200 kΩ with 4 pF. Bodies on the tail were tried and dropped, since they took the PMOS cascodes into triode at fast. ``benches/psrr.sp`` prints both bands and the worse.
     - Row ``psrr``: 43.4 dB at the worst of 12 samples (1 MHz band, sample 6), 60.4 dB in the 4 MHz band, met. The aim of 46 dB is not reached. The attempts are in the design notes.
   * - RV4
     - The stability deck's break sources shorted each OTA's output resistor, and the deck had no operating
       point at fast.
     - high
     - ``benches/stability.tcl``: each loop broken in series on a node of its own (differential at the OTA pins, common mode inside the OTA between its output resistor and pin, V-to-I between the mirror output and the amplifier input), the broken circuit seeded from the unbroken one's operating point, the V-to-I loop biased from ``ib8``, one injection template, 15 minutes.
     - Rows ``stability_diff``, ``stability_cm``, ``stability_vi``: least differential, common-mode and V-to-I margins 58.1°, 52.7° and 55.1° over tt, slow and fast in the CI run (60.1°, 56.3°, 63.9° at tt), met at every corner. The bench takes 9 to 12 minutes a corner under CI load.
   * - RV5
     - The filter decks fixed the input common mode and the node hints at 0.40 V whatever vref was.
     - medium
     - The shared harness (``benches/common/harness.spice``, ``calibration::harness``) drives the inputs at
       2·vref/3. The node hints stay numbers, because a brace expression in ``.nodeset`` stops this filter's
       operating point converging in ngspice.
     - ``signoff sim signoff/cretau.toml notch --corner tt --at vref=0.58,0.62`` converges at both and gives
       notches of 47.4 dB and more.
   * - RV6
     - The noise bench drove the input with twice its source, so it printed half the differential input noise.
     - medium
     - ``calibration::input_noise`` drives ±0.5 of one source onto the two inputs.
     - ``tests/calibration.test`` checks the bench's procedure on two 100 Ω resistors (1.820 nV/√Hz) and on a
       half-gain divider (2.574 nV/√Hz); stretch row ``noise``: 55.4 nV/√Hz at tt against 40 nV/√Hz, printed unmet.
   * - RV7
     - Notches of 33.6, 30.5 and 39.9 dB: the lead capacitor across Rb adds s·Cl/Rc to the numerator.
     - medium
     - Cx, a 5-bit array of Cu/4 units on the lead code (half of Cl), from the opposite input into the first
       summing node (``carray_cross``).
     - Project row ``notch_depth`` at tt: 47.6, 50.3 and 64.3 dB, met. Crossings (nominal codes, windows widened to 30 % either side): 47.1 dB at ss with bcs passives, 46.7 dB at ff with wcs passives, 50.7 dB at fast and 1.08 V.
   * - RV8
     - Input pairs 36 mV and tails 56 mV from saturation at ss, 1.08 V, −40 °C.
     - medium
     - ``benches/headroom.sp`` prints the least vds − vdsat over the six OTAs and fails when a device it reads is missing. The cascode gate and the pair bodies were left as they are, because bodies on the tail or a gate 30 mV lower take the cascodes under 50 mV at fast (design notes, Supply rejection and headroom).
     - Project row ``ota_headroom``: 54.6 mV (tt), 52.6 mV (slow), 51.3 mV (fast), met.
   * - RV9
     - ``cal_fail`` was printed and never judged, so a dead front end passed every tt row on N0.
     - medium
     - Rows on ``cal_fail``.
     - Project rows ``calibrate_no_fail`` and ``system_no_fail`` at every corner: 0 at tt, slow and fast and in all ten mismatch samples in the CI run, and 0 at the three crossings (calibrate), met.
   * - RV10
     - Ideal bridge edges straight onto analog gates, ``cmp`` unloaded, no wire load on ``vcm``, ``ib1`` to
       ``ib7`` and the nets between biquads, ``ib8`` floating.
     - low
     - Kit buffers on the rippled supply drive ``cal_en`` and ``cal_rst``, a kit flip-flop's D input loads
       ``cmp`` (``benches/common/ctrl.spice``, ``benches/ramp.tcl``), wire-load estimates in
       ``spice/filter.spice`` and ``spice/cretau.spice``, ``ib8`` tied off at its own rail.
     - ``calibrate`` and ``system`` at every corner: counts 200, 237 and 166 in the whole circuit and cutoff errors of 1.35 % at worst in the CI run, met.
   * - RV11
     - Front-end count σ of 0.34 % at tt (about 1.0 % at 3σ against a 0.8 % share).
     - low
     - The ramp mirror's output side has two units against twenty reference units and the amplifier pair went from 10/10 to 20/10 µm. Larger mirror units (10/20 µm) brought the count 3σ to 0.63 % but cost the V-to-I loop 12 dB of gain and slowed its settling, so they were not kept.
     - ``make calfe-mismatch``: 50 seeds at tt give a count σ of 0.317 % (0.952 % at 3σ, against the 0.8 % share, missed and listed) and a V-to-I offset σ of 0.499 mV (budget 0.5 mV); row ``cutoff_error_4m_mismatch``.
   * - RV12
     - ``measure::settle`` returned the record's end when the record never settled, so a 3 µs record passed a
       10 µs limit; ``gain_at`` extrapolated below its table (+1.0 dB at 10 kHz from points at 100 kHz and
       1 MHz); ``tone`` accepted a window of partial periods (a 1.05 MHz tone read 0.62 in the 1 MHz bin).
     - medium
     - ``settle`` fails on a record that does not cover its window or is still outside its tolerance at the
       end, ``gain_at`` fails below the first row, and ``tone`` fails unless the window holds a whole number of
       periods (``tcl/measure.tcl``).
     - ``tests/measure.test``: ``settle-short``, ``settle-never``, ``settle-late``, ``gain-below``,
       ``tone-partial``, with the review's inputs, each failing as it must; the benches' own windows (latch,
       system, im3) still give their figures.
   * - RV13
     - ``make test`` ran stub simulators in place of the controller's Icarus benches.
     - low
     - ``tests/ctrl/icarus.test`` runs ``benches/ctrl_bench.tcl`` and ``benches/ctrl_reset.tcl`` for real and
       requires ``failures = 0`` and ``unknown_outputs = 0``; the stub tests keep only the Tcl around the
       simulator.
     - ``make test``.
   * - RV14
     - The cutoff budget had no share for temperature drift (2.43 % measured by SR1).
     - low
     - Budget redone with the drift share and the measured figure of every share beside its estimate.
     - ``doc/design.md``, Cutoff budget; rows ``cutoff_drift_4m``, ``cutoff_drift_1m`` (1.63 % and 2.39 % in
       the CI run of 316f106).
   * - RV15
     - C_t went from 92 to 89 units to take up the fringe that Magic extracts on the ramp node, while ``ucap``
       carried none, so the filter's units would carry on silicon a fringe that the nominal codes never saw.
     - high
     - ``make unitcap`` extracts each unit cell alone and in a strapped row with sign-off's Magic commands:
       0.61 fF a Cu unit between the plates and 0.52 fF from the top plate to the substrate (not the 1.4 fF
       between the plates of the review, which was the bottom net's whole load). Each ``ucap`` cell carries its
       row's plate fringe, the arrays carry the top plates' fringe to the substrate, the ``ramp`` bench takes
       the unit's C between its plates, and ``make nominal`` trimmed the codes again (1.3 to 1.8 % lower). C_t stays at 89 units, which the ramp's 200 periods at tt need.
     - ``calibrate`` at tt: the old codes on arrays with the fringe give −1.31 % and −1.30 %, the new codes
       +0.34 % and +0.58 %, count 200; in the CI run of 571b8da ``cutoff_error_4m`` and ``cutoff_error_1m``
       1.16 % and 1.33 % at worst (fast), ``function_tt`` 200, ``ramp_tracking`` +0.109, −0.577 and +1.139 % at
       tt, slow and fast, met (design notes, Layout).
   * - RV16
     - The ramp mirror's rows of 9, 11 and 9 places all started at the same x, so the reference units' centroid
       lay 9.1 µm from the output units'.
     - medium
     - Two dummies at each end of the outer rows, so that every row has eleven places centred on the output
       units' column.
     - ``layout/calfe.tcl`` writes the centroids of the placed units: reference, output and replica units all
       at x = 145.98 µm, y = 309.50 µm (design notes, Layout).
   * - RV17
     - About 11 µA of divider and R_t current returned on a 0.3 µm bus 302 µm long past C_t and the reset
       switch, and the dividers took vref 185 µm from the amplifier's tap: an estimated +0.25 % on the ramp.
     - medium
     - A star point at the top of the divider array for the bottoms of R_t and the dividers, a 1.5 µm line and
       a 2 µm strap from it to vss, a quiet line from it to the C_t sheet and the reset switch, and a vref line
       of the amplifier's own from the divider's vref bus.
     - Hand figures from the drawn widths and lengths: the worst drop moves the ramp by 0.019 % and all of them
       by +0.030 %, against an aim of 0.05 % (design notes, Layout); ``ramp_tracking`` at fast +1.139 %, met.
   * - RV18
     - Sign-off's LVS merges series resistors and accepts sizes within 1 %, so a string one unit off, or rows
       swapped between strings, still match.
     - low
     - A ``tool:`` row ``calfe:lvs:strings`` in ``signoff/pending``, and the ``strings`` bench of
       ``signoff/calfe.toml``, which counts the units of R_t, of each divider string and of the comparator loads
       in the extracted block (``tcl/strings.tcl``).
     - Rows ``rt_units`` to ``load_ro2_units`` met (200, 50, 100, 50, 100, 120 and 100);
       ``tests/strings.test``; the planted fault ``calfe_rt_unit_short`` (one R_t unit shorted by Metal1) passes
       LVS and is caught by ``rt_units`` at 199.
   * - RV19
     - Every OTA output common mode jumped 70 to 94 mV when ``cal_en`` fell after ``cal_done`` and took about
       0.5 µs to come back within 1 mV: the front end's clamp took the bias block's seventh output out of
       saturation and the cascode gate that every OTA's bias shares moved 79 mV.
     - medium
     - The clamp is a follower from vdd (``xschem/calfe_vi.sch``, one strip net in ``layout/calfe.tcl``), which
       holds the bias branch 50 to 75 mV under its on level while the front end is off.
     - With ``cal_en`` toggled under the running filter the common modes move 0.34 to 0.46 mV, against 78 to
       85 mV before (hand deck, design notes, Calibration front end). Project row ``cm_excursion`` on the whole
       circuit: 9.05, 20.42 and 10.19 mV at tt, slow and fast after the bias fix alone, from the ramp's reset
       and the new codes on the ``cal_done`` edge; with the front end off at the count and the codes four cycles
       before ``cal_done`` (design notes, Controller), 0.19, 0.40 and 0.19 mV in the CI run of 86a468d, met.
   * - RV20
     - The stability rows ran at the nominal codes in the 4 MHz band, while the count writes 0.84 to 1.20 times
       N0 at the corners, and no row measured the 1 MHz band's loops.
     - medium
     - ``stability`` runs the count deck of ``calibrate`` and measures every differential and common-mode loop
       in both bands at the codes the controller writes, and the V-to-I loop (``benches/stability.tcl``).
     - Rows ``stability_diff``, ``stability_cm`` and ``stability_vi`` now judge 36, 36 and 3 margins:
       least 52.31° differential (fast, 1 MHz band), 52.12° common mode (slow, 1 MHz band) and
       51.31° V-to-I (slow) in the CI run of 86a468d, met. The count costs the bench about 130 to 150 s a corner (design notes, Benches).
   * - RV21
     - Supply rejection passed on the worst of 12 samples with about 1 dB to spare, a 50-seed run gave one
       sample under 40 dB, and over the 4 MHz passband the worst of the 12 samples dipped to 32.2 dB.
     - medium
     - The ripple path traced on the worst sample (design notes, Supply rejection and headroom): the tail
       sources' supply current, which the common-mode injectors' mismatch turns into a differential error. A
       0.2 pF capacitor from vdd to each OTA's load gates (``xschem/ota_q*.sch``); four other attempts are
       recorded. Two make targets, ``make psrr-mismatch`` and ``make psrr-passband``.
     - Row ``psrr``: 44.6 dB at the worst of 12 samples in the CI run of 86a468d, met. ``make psrr-mismatch``
       gives 43.3 dB at the worst of 50 seeds and 34.4 dB at mean − 3σ, ``make psrr-passband`` 32.3 dB at 4 MHz
       in the 4 MHz band: the aim of 40 dB at 3σ is missed and listed in ``signoff/pending``.
   * - RV22
     - The V-to-I loop margin was measured on the front end's schematic leaves, with 10 and 20 fF where the
       drawn block has 249 and 551 fF on vfb and g.
     - low
     - The feedback node and the amplifier's input come out to pins of their own, the loop closes outside the
       block, and ``stability`` opens it between those pins of the extracted block, with no leaves in its
       netlist.
     - Row ``stability_vi`` on the drawn block: 61.38°, 51.31° and 67.11° at tt, slow and fast in the CI run of
       571b8da (63.9°, 55.1° and 69.1° on the leaves in the CI run of da16931), met.
   * - RV23
     - C1 of biquad 1 had N0 = 96.9 and 98.5 (4 and 1 MHz bands), so its code passed 127 below counts of 152
       and 155 and set ``cal_fail`` inside the count window of 150 to 265; the fast corner counts 166.
     - medium
     - Biquad 1's Ra, Rb and Rc are 12 units instead of 11, with C1 at (11/12)² and the lead at 11/12, which
       keeps H and the lead's cancellation; ``make nominal`` trimmed the codes again, and every N0 is now 90.8 or
       less against the 95.9 that the window needs.
     - The controller's testbench requires the stock table to calibrate at every count from 150 to 265 (0
       failures; 12 with the old table, which the planted fault ``ctrl_table_overflow`` puts back); the model's
       sweep over the window sets ``cal_fail`` at no count inside it; ``cal_fail`` 0 at every corner in the CI
       run of 86a468d (counts 200, 237 and 166).
   * - RV24
     - The cutoff was read by a straight line between AC points 3.9 % apart, 0.1 to 0.3 % low.
     - low
     - Filter responses at 300 points a decade.
     - ``cutoff-grid-4m`` and ``cutoff-grid-1m`` in ``tests/calibration.test``; ``calibrate``, ``model``.
