.. ---------------------------------------------------------------------------
.. design_review.rst   findings of the plan reviews and their cover
.. ---------------------------------------------------------------------------

VILMO Design Review
===================

1 Findings
----------

The plan was reviewed twice before design work. The first review gave eight
findings, the second two more cases. Each is listed in the following table with
its failing case, its severity, the fix now in the circuit and the bench or run
of this repository that covers it. A cover marked as a later stage has not been
run yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Wake-up at 0.1 mA with the tail boost in force: a boosted crossover of
       0.7 to 2 MHz against an output pole near 0.3 MHz rings through the window.
     - high
     - The coarse and fine boosts act only while FB is below VREF by their
       thresholds (about 4% and 2% of VOUT), so no boost acts at balance. Only the
       window tail (2.5 uA) raises the crossover near balance, to about twice
       its nominal value, until the timer ends 10 to 11 us after EN.
     - Rows function_typical and function_corners (the cycle bench wakes at
       0.1 mA with a step inside the boost window and judges every settled
       window), and the project row wake_light.
   * - 2
     - Shutdown at ff, 1.95 V and 85 C with a minimum-length pass device leaks
       about 18 uA.
     - high
     - No PMOS on VIN is shorter than 0.25 um. The pass device is 250 fingers
       of 10 um at L = 0.25 um.
     - Row shutdown_current at every corner at 85 C.
   * - 3
     - Droop and overshoot on the 0.1 to 5 mA step at fast_hot exceed 400 mV
       with a coupling of 0.77.
     - high
     - Cc of 40.5 pF against about 3 to 4 pF on PG, for a coupling near 0.9.
     - Rows undershoot and overshoot at every corner.
   * - 4
     - Mz biased from a rail, or from the pass current alone.
     - high
     - Mz is a PMOS on the VOUT side. Its gate comes from a diode referenced to
       VOUT in the same n-well, fed with 1/250 of the pass current plus a
       25 nA floor from NBIAS. The inner plate is held while EN is low.
     - Row rz_gm (budget bench) and the Mz gate-source swing that the step
       bench prints.
   * - 5
     - Wake-up timeline: step 2 was budgeted at 0.5 us, and a timer ending
       before the output settles leaves the last percent to a slow loop.
     - medium
     - The boosts end on VOUT, not on time. The timer runs 10 to 11 us
       after the internal enable and only starts once the lockout has
       released.
     - Row wake_time at every corner, and the wake-up rows of the crossings
       table (VILMO at the Crossings).
   * - 6
     - A loop gain of 40 dB at 5 mA gives 1.8 to 3.6% of load regulation and
       35.2 dB of PSRR at 1 kHz.
     - medium
     - Amplifier gain near 45 dB, DC loop gain of 66 to 69 dB.
     - Row psrr_1k, the DC loop gain that the loop bench prints, and the dc
       bench at both loads.
   * - 7
     - A load current sink left on while EN is low pulls VOUT below VSS, and a
       shutdown bench that starts asleep cannot show a leak left by a real EN
       fall.
     - medium
     - The bench load is switched off with EN and has a current-sink
       compliance of about 100 mV. The shutdown bench starts awake at 5 mA.
     - The asleep windows of the cycle bench and row shutdown_current.
   * - 8
     - Supply ramp with EN high: a timer started at power-up can expire before
       VIN reaches 1.4 V.
     - low
     - Rated high by the second review (case 4 below). The VIN lockout holds
       the timer reset until VIN passes about 1.686 V.
     - Rows ramp_time and ramp_peak (10 and 100 us ramps), lockout_rise and
       lockout_fall.
   * - 9
     - A load step inside the boost window at slow_cold: after a release the
       boost returns and drives PG to VIN, so the return to 5 mA meets a pass
       device that is off and VOUT drops about 0.9 V.
     - high
     - Both boosts act only while FB is below VREF, never on an overshoot.
     - The cycle bench steps to 5 mA inside the second wake-up's boost window
       and releases 1 us later (rows function_typical, function_corners and
       function_mismatch). The step bench's first edge falls inside the
       window and its second at the window's end.
   * - 10
     - Mz is off for most of the wake-up ramp, so the inner plate of Cc is not
       tied to VOUT and jumps when Mz turns on.
     - high
     - Mz is a PMOS. A wide NMOS with its gate on VIN ties the inner plate to
       VOUT while VOUT is low, and turns itself off as Mz takes over.
     - Project row wake_plate, the gap between plate and VOUT during wake-up
       at every corner, worst at slow_cold and 1.70 V.

2 Large-Signal Cases
--------------------

The first regulator met every small-signal row, and a review of its
large-signal behaviour found the twelve cases of the following table. Each was
shown by a schematic run of that regulator. The fix is the one now in the
circuit, and each covering row belongs to signoff/vilmo.toml unless another
configuration is named. The figures that the rows give are in the results
table of the README, with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - After a 0.1 to 5 mA step VOUT re-entered the 1% band 6.4 us (tt) to
       6.7 us (fast_hot) later, and 5.8 to 6.2 us after the release, because
       a fixed 2.5 uA tail slews Cc at 62 mV/us.
     - high
     - The fine boost (up to 10 uA from 1% below target) and the coarse boost
       (up to about 35 uA from 10% to 4% below) are always on, and an
       overshoot detector from 1% above target adds tail current, pulls PG up
       directly and sinks current from VOUT. All are off near balance. A
       bounded load-following tail was tried first and dropped (note 11).
     - Row step_settle (every edge of the step bench), undershoot, overshoot.
   * - A2
     - The 0.1 mA wake-up overshot by 2.6 to 4.5% and took 4.2 to 4.5 us, 5.2 us
       over mismatch at tt, and 8.7 us at sf, 1.70 V, -20 C.
     - high
     - Boost stages fed from NBIAS with long tail and threshold devices
       (note 16), the detector from 1% above target (note 14).
     - Rows wake_light, wake_overshoot, wake_mismatch and
       wake_overshoot_mismatch, and the crossings table (VILMO at the
       Crossings).
   * - A3
     - A re-wake after a sleep of 0.1 to 0.5 us took 10 to 23 us, because the
       timer was reset through the slow ENB.
     - high
     - The timer reset and the NBOOST kill follow ENIB, the fast complement
       of the internal enable (note 17).
     - Rows rewake_time (sleeps of 0.1 to 12 us, 0.1 and 1 mA) and
       rewake_mismatch.
   * - A4
     - With EN high during a supply ramp, VOUT followed VIN to 1.62 V before
       the amplifier had headroom, and the boost timer had already expired.
     - high
     - A VIN lockout compares a res_high_po divider of VIN with VREF, biased
       from NBIAS, with about 10 mV of hysteresis, and holds the regulator in
       its EN-low state until VIN passes about 1.686 V (notes 18 to 20).
     - Rows lockout_rise, lockout_fall, ramp_time and ramp_peak.
   * - A5
     - The diode-side input device had 135 mV of drain-source voltage at
       slow_cold, 1.70 V, 5 mA, and a tail growing with load would have
       left about 15 mV.
     - medium
     - The mirror is 20 um wide and the tail stays fixed.
     - Row headroom (dc bench, 0.1 and 5 mA, settled and inside the boost
       window, 1.70 V, -20 and 85 C).
   * - A6
     - vilmo.measure took the last sample as the final value, so a VOUT still
       moving at the end of a record gave a time instead of an error.
     - medium
     - The final value must hold within 0.25% over the last microsecond of
       the record, or of the window before the next load edge.
     - tests/test_measure.py, with a ringing and a ramping record that must
       be refused.
   * - A7
     - ngspice pz failed on the full BSIM netlist.
     - medium
     - The budget bench runs pz on a linear small-signal equivalent of the
       open loop at its operating point and keeps the AC pole as a
       cross-check.
     - Stretch row budget_dominant_pole.
   * - A8
     - vilmo/budget.py carried a SPICE parser, flattener and role finder.
     - medium
     - Fixed device roles, a committed open-loop deck (benches/openloop.sp)
       and a table that reads the sizes of the netlist and exits non-zero on
       a miss.
     - ``make budget`` and tests/test_budget.py.
   * - A9
     - The fault patch quoted lines that no longer existed, and a patch to a
       drawn block's schematic no longer reaches the simulated netlist.
     - low
     - The Cc-to-VSS fault patches the layout script and the schematic alike
       and rebuilds the extraction. A layout fault (replica drain on VOUT) is
       planted in the core configuration.
     - The faults check of signoff/vilmo.toml and signoff/vilmo_core.toml.
   * - A10
     - Figures in the documents and comments named no run.
     - low
     - Figures name their run or the row that holds them.
     - This document, doc/notes.rst and the README.
   * - A11
     - ``make check`` on a fresh clone stopped because pytest was missing.
     - low
     - The Makefile makes build/venv from requirements.txt, and CI calls the
       same target.
     - .ci/run on a fresh clone.
   * - A12
     - A load-following tail could create a second stable state with PG at
       TAIL and VOUT near VIN.
     - high
     - The tail does not follow the load. The loop bench refuses an operating
       point that is not regulated or that leaves the boost window open.
     - Row startup (release from PG at TAIL and VOUT at VIN, 5 mA, 1.70 to
       1.95 V) and the loop bench's operating-point check.

3 Findings 16 to 19 of the Plan Review
--------------------------------------

A reading review of the plan's second stage gave four findings, listed in the
following table with their cover.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 16
     - A load-following tail larger than the mirror diode can serve at
       1.70 V and -20 C locks PG at TAIL with VOUT near VIN.
     - high
     - No load-following tail. The largest tail is the fixed one, the window
       tail and the boosts, which are off with VOUT at VIN.
     - Row startup at every corner and 1.70, 1.80 and 1.95 V.
   * - 17
     - A tail rising fivefold with the load leaves the input device about
       15 mV of drain-source voltage at slow_cold and 1.70 V.
     - high
     - Mirror of W = 20 um, L = 2 um, and a fixed tail.
     - Row headroom.
   * - 18
     - After a release a load-following tail is smallest just when PG must
       rise, and a sink on VOUT alone is fought through Cc.
     - high
     - The overshoot detector pulls PG up directly and drives the VOUT sink
       on the same decision (note 12).
     - Row step_settle.
   * - 19
     - A lockout set by one device threshold drifts 140 to 180 mV over
       temperature.
     - high
     - A res_high_po divider of VIN against VREF, biased from NBIAS, with
       about 10 mV of hysteresis.
     - Rows lockout_rise and lockout_fall (30 mismatch samples, -20 and
       85 C, every corner), ramp_time and ramp_peak.

4 Review of the Amplifier Change
--------------------------------

Because the change replaced the plan's load-following tail, it was read by a
reviewer who had no part in it, working concrete cases at the worst corner with
hand calculation and ten short schematic and extracted runs. The findings are
listed in the following table with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 24 34 8 34

   * - Case
     - Finding
     - Severity
     - Action
   * - Boosts and detector at balance under mismatch
     - The detector's threshold sits about 9 mV (-20 C) above balance at FB
       with an estimated 5 mV of 1-sigma spread, and 1 of 30 samples at
       slow_cold and 50 uA reached its knee. Past the knee its pull-up and
       sink would take over the loop. The loop bench's operating point left
       the timer undecided in 6 of 30 samples, which put the window tail on
       during the sweep.
     - medium
     - The loop bench ties TC to VIN and refuses an open window (note 21).
       Larger detector devices were tried and slowed the detector (note 22).
       Rows phase_margin_mismatch and ground_current_mismatch hold the
       effect.
   * - Boosts against the detector
     - No time step of the step bench had a pull-down stage and the detector
       on together. A 5 mA to 50 uA release at slow_cold hands off from the
       detector to the boosts and settles in 4.2 us with no further cycle.
     - low
     - None.
   * - Sink and pull-up in sleep and in the locked state
     - Neither conducts in sleep. In the locked state (EN high, VIN below the
       lockout threshold) NBIAS stays alive, so the fine and coarse boosts
       pull PG against its clamp and the supply draws 87 to 88 uA at fast_hot.
     - medium
     - The amplifier now has an ENIB port that holds both boosts off (finding
       22 of section 5).
   * - Second operating point
     - None found by hand. The lockout released normally on a slow ramp.
     - low
     - Row startup.
   * - Slow supply ramp at fast_hot
     - PG must rise with VIN through Cc, which needs about 0.8 to 1 uA of
       imbalance, so VOUT sits 1.2 to 1.6% high until the ramp stops (row
       ramp_time, 13 us). A trial capacitor from UPD to VSS was no fix.
     - medium
     - Stands in signoff/pending with its best figure.
   * - Headroom at fs
     - At fs, 1.70 V, -20 C and 5 mA the headroom is 292 mV settled and
       277 mV in the window, more than at slow_cold.
     - low
     - None.

5 Review of the Drawn Regulator
-------------------------------

The regulator with its core drawn and extracted was run outside its own
benches and its netlists were read beside the waveforms. The five findings are
listed in the following table with the fix now in the circuit and the rows of
signoff/vilmo.toml that cover each. Their figures are in the results table of
the README, with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - A load release late in the wake ramp, or EN falling just after a
       release followed by a re-wake, took 4.65 to 5.41 us, because the
       detector's pull-up carried PG past its light-load level and VOUT sat
       between the detector's knee and a fine knee at -2.3%.
     - high
     - The fine knee is at -1.0 to -1.6% over the corners. The pull-up is
       bounded at about 5 uA and its node has a bleed mirrored from NBIAS
       (notes 35 and 36).
     - Rows wake_release and rewake_release at every corner, with
       wake_release_mismatch and rewake_release_mismatch over 30 samples.
       All four still miss, by 0.05 to 0.7 us, and stand in
       signoff/pending.
   * - 21
     - The coarse knee reached balance at 3 sigma, and the detector's sink and
       pull-up nearly did.
     - high
     - One weak-inversion pair drives both boosts through two threshold
       sinks, with a longer mirror and pair (note 33), and the detector's tail
       and threshold are 4 um long. The knees are taken from the loop's own
       balance, and the input pair is twice its former area (note 38).
       Every knee stays at least 0.2% from balance at 3 sigma. The detector's
       far edge reaches 3.02% against the row's 3% and stands in
       signoff/pending.
     - The knees bench, rows fine_knee, coarse_knee and detector_knee (mean
       and 3 sigma of 30 samples at each corner), and
       phase_margin_mismatch. The phase margin at 50 uA with a knee at its
       3-sigma side is not run as a bench of its own. No bench places one
       stage's knee by hand, so the 30 samples of phase_margin_mismatch
       stand in.
   * - 22
     - With EN high below the lockout threshold the boosts pulled PG against
       its clamp, 103 to 121 uA at 1.655 V.
     - medium
     - The amplifier has an ENIB port, and ENIB holds the fine and coarse
       boosts off.
     - Row locked_current (lockout bench, every corner, at most 30 uA).
   * - 23
     - About 14 uA of the 34.6 uA ground current did nothing at balance.
     - medium
     - The coarse pair and its tail are gone (the shared pair of finding 21),
       and at the end of the boost window the boost mirror is cut and the
       timer latched.
     - Row ground_current and the project row ground_current_design (at most
       30 uA at tt).
   * - 24
     - The budget_pz row named the wrong load.
     - low
     - The budget bench prints, load by load, whether pz found the loop
       pole, and the row states what the runs show.
     - The budget bench's pz figures and signoff/pending.

6 Review of the Repaired Amplifier
----------------------------------

The amplifier of the repairs was reviewed after it landed, with its benches,
notes and pending list read beside 30 samples of the knees bench at each
corner. The five findings are listed in the following table with the fix now
made and the rows that cover each. Their figures are in the results
table of the README, with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - Rows wake_overshoot, wake_overshoot_mismatch, wake_mismatch and
       rewake_mismatch, met before the amplifier change, stood in
       signoff/pending (5.01%, 5.79%, 5.23 us and 5.17 us).
     - high
     - FB lagged the wake ramp by about 2% of VOUT behind the 57 kOhm of the
       divider. A MIM capacitor of about 0.8 pF across the upper string
       removes the lag, and the detector mirror is two interdigitated
       fingers of 8 by 4 um a side (design notes 44 and 45). The four rows
       are met again and have left signoff/pending.
     - Rows wake_overshoot, wake_overshoot_mismatch, wake_mismatch,
       rewake_mismatch, wake_time and phase_margin_mismatch (wake, rewake
       and loop benches, every corner, 30 samples). The crossings are in
       VILMO at the Crossings and signoff/pending.
   * - 31
     - Three project bounds were looser than the repair asked (ground current
       30 uA, locked current 30 uA, knees 0.15% from balance).
     - high
     - The rows carry 25 uA, 20 uA and 0.3%. The lockout comparator is a
       five-transistor amplifier on a 1.5 uA tail, its divider draws
       0.85 uA, and ENIB cuts the boost mirror while locked out (design notes
       47 to 49). The detector's inner edge is 0.297% at slow_cold against
       0.3%, and a threshold that meets it slows the release rows (design
       note 46), so detector_knee stands in signoff/pending.
     - Rows ground_current_design, locked_current, fine_knee and
       detector_knee.
   * - 32
     - The VOUT sink starts before its detector's knee and reaches balance at
       3 sigma, and no row held it.
     - medium
     - The knees bench prints the sink's knee, and a stage that conducts at
       balance reports its knee behind balance instead of failing. The
       detector mirror narrows the spread of both knees from 0.29 to 0.35% to
       0.22 to 0.23% (1 sigma). The sink still starts where UBG starts, about
       0.17% inside the detector's knee, at 0.12% at 3 sigma at slow_cold,
       and stands in signoff/pending (design note 46). The comment on xmuk
       gives the half-scale ratio that is drawn.
     - Row sink_knee (knees bench, 30 samples at every corner).
   * - 33
     - The model's block benches were Python strings, and the duty-cycle
       records belonged to the model of commit 13dce08.
     - medium
     - Each block bench is a plain deck under benches/ (block_divider,
       block_bias, block_amplifier, block_pass, block_pass_ac,
       block_enable), which the model bench fills with the run's header and
       netlist; vilmo/blocks.py keeps the fits (design notes 41 to 43).
       ``make records`` was run on the present model.
     - Rows model_undershoot and model_wake, the bias_diode_wide fault, and
       VILMO Duty-Cycle Records.
   * - 34
     - Rows phase_margin and phase_margin_mismatch are taken after the boost
       window, with the timer latched; inside it the margin is lower.
     - low
     - VILMO Capless LDO on SKY130, section 5.3, states this.
     - No row covers the window state.

A release late in the wake ramp and a re-wake just after a release (finding
20) end no worse than with the amplifier of commit 280f63b, and the rows
that still miss stand in signoff/pending with their figures. The quieter
lockout brought one new case, EN rising while VIN lies just below the
falling threshold, which wakes the domain briefly (design note 50). No row
covers it yet, and it stands in signoff/pending.

7 Findings 25 to 29 of the Digital LDO Plan
-------------------------------------------

The plan of VILMO-D was reviewed by reading before any circuit was designed,
and its finding on the limit cycle was checked on a discrete-time loop model.
The five findings are listed in the following table with the fix now in the
design and the bench or run that shows each case. The loop model bench
(d_model, ``python3 -m vilmo_d.logic loop``) runs the RTL controller at the
ss, tt and ff unit currents and then two stand-in controllers of the plan's
first version, whose figures it prints with the prefixes ``tap_`` and
``integrator_``. The transistor figures come from signoff/vilmo_d.toml with
the RTL controller through d_cosim, or from signoff/gatelevel/vilmo_d_gl.toml with its
synthesised netlist on the cells' transistors where the table says gate
level.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run that shows it
   * - 25
     - A coarse mode that ends on the 2% tap rings after a step and a
       wake-up at ff.
     - high
     - The search halves its stride at each reversal of the target
       comparator, down to single fine steps, and only then tracks. After
       the wake ramp it starts at four coarse units (design note 51).
     - Loop model: the tap stand-in overshoots by 350 mV and needs 31 mA to
       wake, the RTL stays at 150 and 295 mV and 9.5 mA. Rows undershoot,
       overshoot, wake_time and wake_light at every corner (d_step,
       d_wake), and model_undershoot, model_overshoot and model_wake.
   * - 26
     - A pure integrator on coarse units holds a limit cycle of 20 to
       170 mV.
     - high
     - Fifteen fine units of a sixteenth of a coarse unit and a kick of two
       fine steps with the sign of the error.
     - Loop model: the integrator stand-in holds 163 mV peak to peak, the
       RTL 8.4 mV. Rows limit_cycle at 0.1, 1 and 5 mA at every corner
       (d_steady) and model_limit_cycle.
   * - 27
     - Keepers on the unit gates feed the gated logic rail in shutdown.
     - high
     - Each unit's gate stage is a NAND on VIN with EN at the foot of its
       stack, so a low EN holds the switch off whatever the controller
       drives, and the controller's outputs meet only gates.
     - Row shutdown_current at 85 C at fast_hot, gate level (d_shutdown,
       0.61 uA against 0.5 uA, in signoff/pending), and the d_enable bench's
       sleep currents of block and array.
   * - 28
     - A wake-up after a short sleep starts from the last code.
     - medium
     - Reset is asserted from ENIB on the VIN side, the logic rail is
       clamped while EN is low, and a timer on the rail releases reset
       about 40 ns after the rail is up, through the controller's two-stage
       synchroniser.
     - Row rewake_time after 1 us of sleep at tt, gate level (d_rewake, in
       signoff/pending, as is the sleep of 100 us), the reset test in Icarus on the RTL
       and the gate netlist (row reset_unknowns), and the d_enable bench's
       order of rail, reset and clock.
   * - 29
     - PSRR at 1 kHz and gate-level benches against CI's time.
     - medium
     - PSRR is taken quasi-statically from a 50 mV VIN step at 5 mA, and the
       gate-level benches run a few hundred cycles.
     - Row psrr_1k at every corner (d_psrr, 46.4 dB at least), and the time
       of the CI run. The gate-level runs take 20 to 50 minutes each, so the
       shutdown and re-wake rows run at one corner and the rest stand in
       signoff/pending (design note 55).
