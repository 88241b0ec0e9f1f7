Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan and who worked concrete cases through it by hand. A second
review of the plan added three cases (S1 to S3). A review of the first cut (its
netlists, its sign-off run and convert runs at tt and ss_cold) added V1 to V6, and a
review of the plan for the drawn core added P1 to P8, and a review of the drawn core
with the model added W1 to W6. A review of the specification as built added C3,
C4 and X1 to X3. Each row below gives the failing
case, its severity, what the design does about it and the figure or run that shows
it. A figure named here is printed by the bench before the dot.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In calibration the sampling switches stay off, so a START taken from the
       sampled gates never comes, DONE never rises and the search rails the code.
     - serious
     - START is qualified by the sensed switch gates, which stay low in
       calibration, so it follows the buffered CLK falling edge. Bit paths and the
       bit 9 drivers are held off and bit 9's capture raises DONE. The search votes
       only in periods with a fresh DONE.
     - ``calibrate.done_count`` against ``calibrate.cal_periods``;
       ``calibrate.residual_mv``; the search's own test (period without DONE)
   * - R2
     - Top-plate parasitics attenuate the DAC so a 2 Vpp sine clips.
     - serious
     - 32 units of the VREF half of C8 track their own input in track and return
       to VREF after the sampling instant (26 before the comparator's input pair
       was widened).
     - ``convert.reach_v``
   * - R3
     - Sensing the boosted gate with logic puts over 3 V on a thin oxide.
     - serious
     - Each gate is sensed through an NMOS whose gate is on VDD, then by an
       inverter that trips near 0.6 V.
     - ``convert.sense_vds_max_v``
   * - R4
     - START never closed, and the recharge fought open paths.
     - serious
     - One foot NMOS under every discharge path, driven by the inverse of the
       recharge pulse. START closes on bit 9's capture, bit k's path on bit
       k-1's capture.
     - ``convert.levels_ok`` at every corner
   * - R5
     - The comparator was re-clocked with its first stage still unbalanced.
     - serious
     - The recharge pulse ends only when both comparator outputs are back in
       reset and both first-stage outputs are near VDD.
     - ``comparator.memory_ok``
   * - R6
     - Bit paths gated by the driver starting to move clock the comparator on an
       unsettled DAC.
     - serious
     - Each bit path is opened by the rising ground-half bottom plate itself
       through an NMOS detector, and the drivers are LVT PMOS sized at ss_cold.
       C0's path opens on bit 1's capture, because a one-unit step settles in
       picoseconds.
     - ``convert.inl_max_lsb`` at ss_cold (6.7 LSB in the first sign-off run, 0.59
       LSB in the CI run of commit 5a7cdcb); the residue figure is row dac_residue
       (0.08 to 0.15 LSB in that run)
   * - R7
     - VREF droop at the worst step exceeds 0.25 LSB.
     - moderate
     - 500 pF of MOS decoupling on VREF inside the macro.
     - ``convert.vref_droop_mv``; the droop error in LSB is not built yet
   * - R8
     - Reset released with EN low, EN falling mid-search, CALEN low.
     - moderate
     - The search holds while EN is low, restarts on EN rising with CALEN high,
       and with CALEN low raises CALDONE on the third CLK rising edge after
       reset release.
     - the search's own tests (``make logic-test``)
   * - R9
     - Gate-to-drain stress at track start with a full-scale step.
     - moderate
     - The boost is about 0.9 VDD and the stress is measured.
     - ``convert.switch_vgd_max_v`` with a full-scale step before the first
       level: 2.19 V at ff_hot in the first sign-off run, so the case is still
       open and the CMOS pre-track switch is the next step
   * - R10
     - Budgets at nominal capacitance.
     - moderate
     - Drivers sized with cap high at ss_cold.
     - ``convert.timing_margin_ns`` at ss_cold
   * - R11
     - Trim range and step do not cover the drift of trim strength over corners.
     - moderate
     - Half range at least 9 mV at the weakest corner, step at most 0.7 mV at
       the strongest.
     - ``trim.trim_span_mv``, ``trim.trim_step_mv``, ``trim.trim_monotonic``
   * - R12
     - One sign-off run may take hours.
     - moderate
     - Faults aim at the short benches and the model run converts with CALEN low.
     - CI time in the README
   * - R13
     - At 20 MS/s a 25 ns track phase leaves too little time to convert.
     - moderate
     - The 20 MS/s bench keeps the 25% duty cycle.
     - ``convert.levels_ok`` at fs = 20 MHz (stretch row)
   * - S1
     - The input-tracking units follow the live input during the trim and inject
       tens of millivolts into the comparator.
     - serious
     - Their switches are off and their drivers hold VREF whenever CAL is high.
       The convert bench holds a full-scale input through the trim.
     - ``convert.trim_code`` against ``calibrate.trim_code`` at typical
   * - S2
     - Timing and decision-time rows are judged on the schematic while the
       specification asks for the extracted core.
     - moderate
     - The core is not drawn yet. Both rows are met on the schematic, which the
       sign-off accepts, so they are kept open in the pending list under keys of
       the project's own until the extracted core is loaded into the convert and
       comparator benches.
     - ``timing_extracted`` and ``decision_time_extracted`` in the pending list
       until the core was drawn; since then rows timing and decision_time are judged
       with the extracted core and the two pending rows are gone (CI run of commit
       5a7cdcb)
   * - S3
     - Nothing checks that the trim range covers three sigma at every corner.
     - moderate
     - Project rows hold the trim span at every corner and the untrimmed offset
       as 3 sigma over ten samples.
     - ``trim.trim_span_mv`` row; ``calibrate.untrimmed_mv`` 3 sigma row
   * - V1
     - The bit paths open near the NMOS threshold of the rising ground half, about
       0.6 of the step, and the falling half is never sensed, so C8 and C7 look
       9 LSB short at ss_cold and the codes jump by 27 to 40.
     - serious
     - A settle bench measured the residue that the bottom plates still owe their
       rails at every comparator edge. It was within 0.24 LSB at every corner with
       the first detector, so the detector was kept. The code jumps came from the
       input-tracking switch, a regular-threshold transmission gate that is nearly
       off at mid-rail at ss_cold. It is now a low-threshold pair.
     - ``settle.dac_residue_lsb`` (row dac_residue, 0.25 LSB) and
       ``settle.msb_excess_lsb`` (row msb_track_error) at every corner;
       ``convert.inl_max_lsb`` at ss_cold; planted fault track_switch_regular_vt
   * - V2
     - VREF droops 26 mV at tt against the 1.1 mV planned, and nothing shows where.
     - serious
     - The droop is two short dips, one at the C8 step and one at the reset at the
       start of track, through the channel resistance of the MOS decoupling. Both
       have recovered by the next comparator edge, so the decoupling was kept.
     - ``settle.vref_error_lsb`` (row vref_error, 0.25 LSB) at every corner, with
       ``settle.vref_dip_conversion_mv`` and ``settle.vref_dip_track_mv`` beside it
   * - V3
     - The gate-sense NMOS sees 2.07 V drain to source at ss_cold and the sampling
       switch 2.19 V gate to drain at ff_hot, at track start after a full-scale step.
     - moderate
     - A staged boost holds the bottom plate at ground while the gate takes the
       boost and then lifts it slowly, so the top plate follows the gate. The gate
       is pulled down through a three-device stack and GS is held at VDD during
       track. Switch and sense device are within 1.98 V at every corner. A bench of
       both switches, driven by the timing block, checks every device read from the
       netlist. The START inverters still see 2.10 V at ff_hot: the sensed gate's
       60 ps edge pushes their weak PMOS's output 120 mV past VDD, and slowing them
       delays TRK past the MSB settling. With the limit equal to the ff_hot supply
       the row is out of reach after three recorded attempts and stays pending.
     - rows switch_gate_source, switch_gate_drain and sense_drain_source on
       ``convert.switch_vgs_max_v``, ``convert.switch_vgd_max_v`` and
       ``convert.sense_vds_max_v``, and bootstrap_stress on
       ``bootstrap.stress_max_v``
   * - V4
     - One START and ten comparator clocks a conversion were counted outside the
       repository.
     - moderate
     - The convert and settle benches count START and CKC edges in every conversion
       window and print the worst deviation.
     - rows convert_clock_counts and settle_clock_counts, and
       ``calibrate.done_count`` for the trim
   * - V5
     - The offset before trim reaches the trim half range at three sigma with no
       margin.
     - moderate
     - A breakdown by device group showed the input pair as the largest term. The
       pair went to 36/0.48 um and the first-stage inverters to 2/0.15 and 4/0.15 um,
       and the trim unit to 0.95 um to keep the half range. The mean came from a
       clock-node track beside AN and was removed by reordering the tracks. Both
       rows are met on the drawn core.
     - rows untrimmed_3sigma, comparator_offset_sigma, trim_span, trim_step and
       decision_time
   * - V6
     - A convert run costs 27 s of one thread a period, and CI already takes 70 of
       its 120 minutes.
     - moderate
     - KLU with ``xtrtol=2`` was compared with the default solver on the whole
       converter at every corner before any change to the convert deck. Solver
       settings stay out of [spice].
     - the comparison and the thread-minutes in the README
   * - P1
     - Once the comparator is simulated from its layout, a fault patched into its
       schematic changes nothing.
     - serious
     - The swapped latch inputs moved into the layout script as the layout fault,
       caught by LVS. The circuit fault is now the regular-threshold tracking switch
       in the gate library, which stays schematic.
     - faults layout_latch_swapped (core sign-off) and track_switch_regular_vt
   * - P2
     - Drawing before the circuits are repaired means drawing twice.
     - serious
     - The comparator and trim were resized before drawing. The drawn wiring then
       forced a second round of sizing in all three cells, which the table-driven
       layout script took without a redraw by hand.
     - DRC and LVS of the core sign-off
   * - P3
     - The locked core row names the trim bank and the clock node, but the
       comparator bench clocks CKC from a bench inverter.
     - moderate
     - The core sign-off's comparator bench starts the drawn clock node from the
       timing block's START, with the drawn comparator and trim and two bit cells as
       load. The gate library is listed with the clock node's schematics.
     - ``comparator.decision_ns`` in the core sign-off
   * - P4
     - The README's table must come from a named run.
     - moderate
     - The README names the commit and run of its table.
     - README
   * - P8
     - Cutting the offset sigma by area must stay within the 1.5 ns decision budget.
     - moderate
     - The pair at 36/0.48 um raised gm/ID, so the decision at 1 mV got faster
       (1.73 ns at ss_cold on the comparator bench, against 1.79 ns before), but it
       is over the 1.5 ns budget on the drawn core, inside the 3 ns row. The
       first-stage reset at ss_cold went from 0.42 to 0.59 ns.
     - ``comparator.decision_ns`` at ss_cold and the convert bench's timing margin
   * - P5
     - A DAC weight taken from the bare array misses the 3 to 3.8% top-plate
       parasitic, so the model's gain would be 0.949 against 0.979 on the
       transistors, and its reach overstated.
     - serious
     - The model bench measures every step on the DAC with its real top-plate load
       (comparator and trim bank, calibration switches, tracking units, switches held
       off), and the sampling gain with the tracking units' return. Nothing is fitted
       to the transistor codes.
     - ``model.agreement_lsb`` at every corner (row model_agreement)
   * - P6
     - Solver settings in the sign-off's spice section reach every header, and KLU
       breaks .noise.
     - serious
     - The solver options stay inside the transient decks (convert and the model
       bench's converter run). The .noise decks run on the default solver.
     - the model bench's noise figures at every corner
   * - P7
     - The sign-off's default run limit of 30 minutes would stop a model bench of 20
       quiet minutes in CI.
     - moderate
     - The model bench's limit is 90 minutes, as the convert bench's, since a machine
       seen under load took 27 minutes a corner for it where a convert run took 40.
     - the model bench in every CI run; thread-minutes in the README
   * - W1
     - The model bench was kept out of the sign-off on the belief that a command
       bench can only be given the schematic of one listed cell, so the model's two
       rows were never judged in CI.
     - serious
     - The model bench lists the converter's 20 leaf blocks, so the comparator, trim
       bank and clock node come extracted, and its converter deck includes the
       sequencer and the top level after them. The bench and its two rows are in
       the sign-off, and agreement is explained level by level in the datasheet.
     - rows sndr (60.65 to 61.20 dB) and model_agreement (1 LSB at every corner),
       CI run of commit 5a7cdcb
   * - W2
     - A clean-clone CI took 87 minutes on a slower machine (474 thread-minutes), and
       the model bench adds about 160 more there.
     - serious
     - The calibrate bench takes its 14 offset decisions in the trim's own
       transient instead of 14 operating points and transients (about 14% of a run),
       and the sampling distortion deck runs with a 200 ps step cap instead of 50 ps
       (a third of its time). Most of a calibrate run is the trim transient itself,
       which the mended search lengthens from 49 to 67 cycles, so the aim of no more
       thread-minutes than before the model bench was not reached: the model bench's
       67 thread-minutes exceed the 14% of the calibrate runs that the cut saves
       (no run without the model bench was made on the same machine). On 2 cores CI
       would sit near or beyond its 120 minutes (an estimate). The README gives the
       cost by bench.
     - CI run of commit 5a7cdcb: 41 minutes on 8 cores, 291 thread-minutes, of
       which the model bench 67 and calibrate 101; by bench in the README
   * - W3
     - The search's noise case at the weakest trim step (0.34 mV, 0.4 mV rms noise)
       ends two codes off with seven votes a bit.
     - moderate
     - Two settling steps of nine votes follow the binary search, each able to move
       the code down by one after it was raised by one. 60 votes, 67 cycles on
       transistors. The case is unchanged and passes.
     - row logic_bench (0 failures, noise_weak worst code error 1); calibration 67
       cycles and residual_offset -0.47 to -0.03 mV at every corner, CI run of
       commit 5a7cdcb
   * - W4
     - The model's comparator noise was .noise over the output pole (55 to 65 uV),
       known to be low.
     - moderate
     - The model bench measures the first stage's integration window at each corner
       (common mode from 0.85 VDD to the inverters' switching point, the window of
       every bit after the first) and weights the input-referred spectrum by its sinc
       squared. The estimate is stated as one.
     - ``model.comparator_noise_uv`` 201, 160 and 233 uV over windows of 0.39, 0.48
       and 0.35 ns (tt, ss_cold, ff_hot), row sndr, CI run of commit 5a7cdcb
   * - W5
     - The flow's only slack figure reads exactly 0.000 ns from the capture gate
       latch borrowing time.
     - moderate
     - The flow also prints the worst setup and hold slack of the paths into
       flip-flops alone, with a row of its own.
     - ``flow.flop_slack_ns`` 0.130 ns beside ``flow.worst_slack_ns`` 0.000 ns, row
       logic_flop_slack, CI run of commit 5a7cdcb
   * - W6
     - The DAC's settling margin at ss_cold comes partly from the drawn clock node's
       wiring delay: on the schematic core the settle bench's DAC residue read 0.37
       to 0.67 LSB against 0.25.
     - moderate
     - Not mended. The datasheet states that any change to the clock node, its
       wiring or the drivers reruns the settle bench at every corner before it
       lands.
     - row dac_residue at every corner on the drawn core (0.08 to 0.15 LSB, CI run of
       commit 5a7cdcb)
   * - C3
     - With 2.5 mV sigma at tt the untrimmed offset at ff_hot reaches about 9 mV,
       on the row, and a ten-sample sigma itself spreads by about 24%.
     - serious
     - The pair was sized on the calibrate bench at ff_hot, which carries the row,
       and not by gate area alone. At 20/0.48 um (9.6 um2) the mean plus 3 sigma
       read 7.61 mV, and at 24.8 and 28 um 7.72 and 8.39 mV. The kit scales each
       device's threshold mismatch by factors in 1/L, 1/W and 1/(WL), which makes a
       pair in 3 to 5 um fingers about 1.2 times worse than its area, and the
       stages after the pair add about 0.85 mV at tt (a 5 mV threshold shift on
       each device in turn, schematic). The pair is 32/0.48 um in eight fingers of
       4 um a side (15.4 um2, 11% below the 36 um pair), with the trim unit at
       0.93 um. Its other devices and the comparator clock buffer keep their sizes:
       the charge on AP and AN fell by 3% and the clock gates did not change.
     - row untrimmed_3sigma (-5.86 mV at ff_hot, -4.98 mV at tt) and
       comparator_offset_sigma (1.59 mV at tt); decision_time (1.03 to 1.75 ns) and
       the core row (1.10 to 1.85 ns); CI run of commit 16683df
   * - X1
     - The model's code differs by one from the transistors' at 14, 15 and 19 of
       the 32 levels (tt, ss_cold, ff_hot), always toward mid scale: its gain is
       0.16 to 0.20% low.
     - serious
     - The DAC bench sampled its input from an operating point with the
       comparator in reset, where its tail node floats up and the input pair holds
       less of the sampled charge than in the converter, whose last decision comes
       about 60 ns before the next sample. The bench now takes one comparator
       decision before each sampling instant, as the converter does, and reads the
       gain from the residue after C8, on the scale of the steps. Nothing is fitted
       to the transistor codes. The model bench prints the differing levels with a
       row of at most 4.
     - row model_differing_levels: 3, 6 and 6 levels (tt, ss_cold, ff_hot), CI run
       of commit 16683df; pending at ss_cold and ff_hot after a second attempt (the
       model's converter run steps at most 50 ps), with the 0.3 mV threshold gap
       between the converter run and the threshold deck unexplained
   * - X2
     - The residual offset after trim is one-sided (all 30 draws between -0.47
       and -0.03 mV), so the worst residual is a whole trim step.
     - moderate
     - The search ends on the highest code whose threshold is still below zero.
       While CAL is high a half unit on AN (the narrowest device, 0.45 of a unit),
       switched through an inverter in the trim bank, lowers the threshold by about
       half a step, so after CAL falls the threshold lies within about half a step
       of zero on either side. A matching half unit on AP sits depleted. The model's
       comparator takes the shift measured at mid code (``cal_shift_v``).
     - row residual_offset: -0.16 to +0.22 mV at tt, -0.16 to +0.09 mV at
       ss_cold and -0.28 to +0.28 mV at ff_hot, CI run of commit 16683df; the
       model's own test of the shift
   * - X3
     - A narrower pair nearer strong inversion widens the trim's strength spread
       over the corners, and 31 steps of at most 0.7 mV cover 9 mV only while the
       half range at ff_hot over that at ss_cold stays within about 2.1.
     - moderate
     - Checked on the trim bench at each sizing: 1.82 with the 20 um pair and 1.80
       with the 32 um pair, as before. The trim unit sets the half range at ss_cold
       (9.69 mV) and the largest step at ff_hot (0.62 mV) each about 8 to 12%
       inside its limit.
     - rows trim_span (9.69 to 17.39 mV), trim_step (0.34 to 0.62 mV) and
       trim_monotonic at every corner, CI run of commit 16683df
   * - C4
     - 280 uW does not add up: the comparator's clock gates are about 30 fF of the
       clock node's 0.45 pF a bit cycle, so a smaller pair saves little there.
     - serious
     - The bit period by stage and the charge by net came first (``make budget``,
       datasheet). AP and AN take 58 to 60% of the comparator's charge and the
       pulse latch with the READY detect 45% of the clock node's, and the reset
       branch sets every bit period. The pair cut took 14 fC a bit cycle off AP and
       AN and left the period where it was. The power is cut in the next step, where
       the table puts the charge, with 300 uW as a printed aim.
     - ``make budget`` on commits cd11015 and 58bd1f5 (datasheet, Bit period by
       stage and Charge by net); row power (409 uW at tt, CI run of commit
       16683df)
