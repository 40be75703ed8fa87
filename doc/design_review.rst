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
       run (section 3).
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
