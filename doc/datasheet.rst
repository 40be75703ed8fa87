.. ---------------------------------------------------------------------------
.. datasheet.rst   VILMO capless LDO datasheet
.. ---------------------------------------------------------------------------

VILMO Capless LDO on SKY130
===========================

1 Description
-------------

VILMO is a capless low-dropout regulator for the power-gated cores of an edge
inference accelerator. It wakes a 1.40 V domain that carries 1 nF of its own
MOS decoupling, and holds it through load steps between 0.1 and 5 mA from a
supply of 1.70 to 1.95 V, between -20 and 85 C. There is no external capacitor.

The loop has two gain stages. A five-transistor error amplifier with an NMOS
input pair and a PMOS mirror on VIN drives the gate PG of a common-source PMOS
pass device of 250 fingers of 10 um at L = 0.25 um. A cap_mim_m3_1 Miller
capacitor Cc of 40.5 pF from PG towards VOUT splits the poles. Its
right-half-plane zero is removed by a nulling resistor made of a triode PMOS
(Mz) on the VOUT side. The gate of Mz comes from a diode referenced to VOUT that
carries 1/250 of the pass current, so Rz follows 1/gm of the pass device from
light to full load. A res_high_po divider returns 1.00/1.40 of VOUT to the
amplifier, whose other input is VREF. On a fast load step PG follows VOUT
through Cc, and the pass device answers almost as a diode before the loop
corrects the error at its own crossover.

Large events are handled by steering stages that are off near balance, so they
leave the loop gain alone. One weak-inversion steering pair drives a fine
boost (from about 1.3% below target) and a coarse boost (from about 3.5%
below) through two threshold sinks, and both add tail current while VOUT is
low. An overshoot detector (from about 1.4% above target) adds tail current,
pulls PG up through a path bounded at about 5 uA and sinks current from VOUT.
The fine boost holds the detector off. The boost knees stay at least 0.5% of
VOUT from the loop's balance at 3 sigma of mismatch, the detector's knee
0.30% and the sink's 0.12% at slow_cold. A MIM capacitor across the upper
string of the divider keeps FB in step with VOUT on the wake ramp. During a
wake-up a timer adds a window tail for about 10 us, and at its end the boost
mirror is cut and the timer latched. A VIN lockout holds the regulator in its
EN-low state until VIN passes about 1.688 V, and holds both boosts off
meanwhile.

The blocks are connected as in the following diagram.

::

                VIN ──────────────┬──────────────────────────┬──────────────
                                  │                          │
      EN ──► vilmo_lockout ─ENI─► vilmo_enable ── PG clamp, VOUT discharge
               (VIN vs VREF)  │      │ ENB                   │
                              │ENIB  ▼                       │
      IBIAS ─► vilmo_bias ── NBIAS, NBOOST ──► vilmo_ea ──PG──► vilmo_pass ──► VOUT
               (mirror, boost timer)            ▲   ▲   ▲      (pass device,    │
                                     VREF ──────┘   │   └VOUT   Cc, Mz, replica)│
                                                    └── FB ── vilmo_divider ◄───┘

Every block is a hand-written SPICE subcircuit of sky130_fd_pr__nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1. The amplifier and the pass stage with
Cc are drawn, and the other blocks carry estimated wire loads.

.. figure:: vilmo_core.png
   :width: 80%

   Drawn core, the amplifier (scaled by 3.3) and the pass stage with Cc,
   pictured by layout/plot.py from the drawn layout. The amplifier covers
   4,569 um² and the pass stage with Cc 30,200 um² (run of
   signoff/vilmo_core.toml on commit 044b7cf).

2 Pins
------

The pins of the vilmo subcircuit are listed in the following table, with the
conditions under which every testbench drives and loads them.

.. list-table::
   :header-rows: 1
   :widths: 8 10 30 40

   * - Pin
     - Type
     - Function
     - Testbench condition
   * - VIN
     - supply
     - Supply of every block and level of EN, 1.70 to 1.95 V.
     - The corner supply through a grid of 0.5 Ohm.
   * - VSS
     - ground
     - Ground.
     - 0 V.
   * - EN
     - input
     - Enable, CMOS on VIN, high enables.
     - An inverter of kit devices (nfet W = 1 um, L = 0.15 um and pfet
       W = 2 um, L = 0.25 um) driven through 100 Ohm with 1 ns edges.
   * - VREF
     - input
     - Reference, 1.000 V. Draws no DC current.
     - 1.000 V through 10 kOhm.
   * - IBIAS
     - input
     - Bias current, 1.0 uA sunk. Released while EN is low, so the source
       stops conducting.
     - A pfet (W = 2 um, L = 2 um) on VIN, mirrored from a 1 uA diode on a
       supply of its own.
   * - VOUT
     - output
     - Regulated output, 1.40 V (1.40 times VREF), 0.1 to 5 mA. Discharged to
       VSS while EN is low.
     - The domain as 1 nF of nfet gate capacitance (8368 gates of 10 um by
       1.5 um) and a current sink with about 100 mV of compliance that turns
       off with EN. The wake-up bench uses a resistor instead.

3 Electrical Characteristics
----------------------------

The figures below were simulated with VREF at 1.000 V, IBIAS at 1 uA and the
1 nF domain of section 2, at the corners of the following table unless their
conditions name others. The status column marks a figure that is not met.

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 8 16

   * - Corner
     - Transistors
     - VIN
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.70 V
     - -20 C
     - high
   * - fast_hot
     - ff
     - 1.95 V
     - 85 C
     - low

.. include:: characteristics.rst

4 Typical Performance Curves
----------------------------

The curves are drawn by ``python3 -m vilmo.plots`` from the records that the
run of section 3 (signoff/vilmo.toml on commit 044b7cf) left in its run folder.

.. include:: plots/figures.rst

5 Operation
-----------

5.1 Regulation
~~~~~~~~~~~~~~

While EN is high and VIN is above the lockout threshold, the loop holds VOUT at
1.40 times VREF. A load step is met first by the Miller path and the domain
capacitance and is then corrected by the loop. The boosts and the overshoot
detector act only while VOUT is more than about 1% from its target.

5.2 Wake-Up
~~~~~~~~~~~

When EN rises through VIN/2, the internal enable releases the PG clamp, the
plate hold and the discharge switch, and the bias input turns on. The amplifier
then pulls PG down from VIN, driven by its tail, the window tail and both
boosts, which together add about 26 to 44 uA to the tail at 10% below target
over the corners (schematic sweep of FB). The coarse boost ends about 3.5%
below target and the fine boost about 1.3% below, so little ramp current is
left when VOUT arrives. The overshoot detector ends any
overshoot by pulling PG up and sinking current from VOUT. While VOUT is still
too low for Mz to conduct, a wake bypass ties the inner plate of Cc to VOUT.

5.3 Boost Window
~~~~~~~~~~~~~~~~

A timer of about 75 nA into 1.4 pF starts once the lockout has released. While
it runs, the window tail adds 2.5 uA to the amplifier tail, which doubles the
crossover near balance. Rows phase_margin and phase_margin_mismatch are taken
after the window with the timer latched; inside the window the margin is lower,
it falls below 45 deg on some mismatch samples at ff, 1.95 V and -20 C, and no
row covers the window state. The window ends about 10 us after the internal
enable. An inverter on the timer node then cuts the boost mirror, so its 2 uA
is no longer drawn, and a weak keeper latches the timer until the next sleep. A
load step inside the window recovers as it does outside.

5.4 Sleep
~~~~~~~~~

When EN falls, the PG clamp pulls PG and Cc up to VIN first. The discharge
switch conducts only after a delayed ENB, once the pass device is off, so no
current flows from VIN to VSS through both. VOUT is then discharged through
1.5 kOhm, which limits the peak to about 1 mA from the 1 nF domain, and held at
VSS while EN stays low. The bias input opens, so the IBIAS source stops
conducting.

5.5 Re-Wake
~~~~~~~~~~~

The timer reset and the boost kill follow the fast internal complement of EN,
not the delayed ENB. A sleep of 0.1 us therefore clears the timer, and a
re-wake into a partly discharged domain gets the full boost window.

5.6 Supply Ramp and Lockout
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lockout compares a res_high_po divider of VIN with VREF. Below its rising
threshold of about 1.688 V the regulator stays in its EN-low state whatever EN
is, so a supply ramp with EN tied high becomes an ordinary wake-up. VIN must
fall about 10 mV below the rising threshold before the lockout returns. While
VIN is below the threshold with EN high, the internal complement of the enable
holds both boosts off, and the supply current is that of row locked_current.

6 Application Notes
-------------------

6.1 EN Timing
~~~~~~~~~~~~~

EN is a CMOS input on VIN and is timed from its crossing of VIN/2. It was
simulated with 1 ns edges from an inverter of kit devices. The load may start
with EN, and steps may fall inside the boost window. EN may be tied high
through a supply ramp, because the lockout then starts the wake-up.

6.2 Shortest Sleep
~~~~~~~~~~~~~~~~~~

Sleeps of 0.1, 0.3, 1, 3 and 12 us were simulated (row rewake_time). A sleep
shorter than the discharge time leaves VOUT partly charged, and the re-wake
from there is covered by the same row. Sleeps shorter than 0.1 us were not
simulated.

6.3 Domain Decoupling
~~~~~~~~~~~~~~~~~~~~~

The loop is compensated for the 1 nF of MOS decoupling that the domain carries
at 1.40 V. This capacitance sets the output pole and, with the coupling of Cc,
the droop on a load step. Other values were not simulated.

6.4 Minimum Load
~~~~~~~~~~~~~~~~

The domain must draw at least 0.1 mA while awake. The phase margin is held down
to 50 uA, but an overshoot after a release or a wake-up is taken away by the
load and the overshoot sink together, and the wake-up and step rows were
simulated at 0.1 mA and above only.

7 Behavioural Model
-------------------

A Verilog-A model (model/vilmo.va, compiled by OpenVAF) has the ports of the
regulator, so the same testbench fixture drives both. The error amplifier is a
transconductance whose output current saturates at its tail current, so PG
slews at the tail current over Cc, and the tail grows with the fine and coarse
boosts and the wake-up window. The pass device has a current that follows an
EKV interpolation of its source-gate voltage, so its gm depends on the load.
Cc returns to VOUT through a resistance of k_rz/gm_p. The model also carries
the NBIAS start-up, the boost timer, the overshoot detector with its pull-up
and sink, the lockout, the PG clamp and the output discharge, so it runs whole
wake, step and sleep sequences. OpenVAF handles continuous time only, so every
switch, timer and threshold is a state node with a first-order lag and a tanh.

The parameters are fitted at each corner by the model bench from block
simulations on the same netlists as the rest of the run: the amplifier alone
(FB and PG sweeps, a FB step each way), the pass stage alone (DC sweeps and AC
at 0.05 to 5 mA), the divider, the bias block with the amplifier's load, and
the enable block. The bench then runs the load step of the step bench and the
wake-up of the wake bench on the model, in a record three times as long, and
the same load step on the
transistors. The figures of the run of section 3 are given in the following
table, model against transistors.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 10

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Undershoot, model
     - 253.6
     - 220.6
     - 284.0
     - mV
   * - Undershoot, transistors
     - 263.9
     - 228.4
     - 298.2
     - mV
   * - Model against transistors (row model_undershoot)
     - -3.9
     - -3.4
     - -4.8
     - %
   * - Overshoot, model
     - 146.3
     - 146.0
     - 161.8
     - mV
   * - Overshoot, transistors
     - 187.0
     - 180.5
     - 203.2
     - mV
   * - Wake-up at 1 mA, model (row model_wake)
     - 2.68
     - 2.58
     - 2.68
     - us
   * - Wake-up at 1 mA, transistors (row wake_time)
     - 3.06
     - 3.01
     - 3.01
     - us
   * - Wake-up at 0.1 mA, model
     - 3.19
     - 3.16
     - 3.20
     - us
   * - Wake-up at 0.1 mA, transistors (row wake_light)
     - 3.84
     - 3.92
     - 3.80
     - us

The model's overshoot is 19 to 22% short of the transistors', because the
mirror and the detector's own nodes are not modelled. Its wake-up is 0.3 to
0.8 us faster than the transistors', which is the order of the gap that the
pull-up and the steering nodes of the present amplifier add. Its settled VOUT lies up
to 0.99% from target at fast_hot in the records, against at most 0.28% for the
transistors over the duty cycle (row function_corners), from the fitted output
resistance and offset of the amplifier. With a bias diode entered ten
times too wide (a planted fault), the fitted model's wake-up at 1 mA takes 22.3
to 24.1 us, and row model_wake catches it (faults check of the run on commit
044b7cf).

The long duty-cycle records run on this model (VILMO Duty-Cycle Records): 1,000
cycles of wake-up, random loads between 0.1 and 5 mA with 100 ns edges, and
sleeps from 0.1 us to 1 ms at each corner, with no failed cycle. Their figures
come from the model, not from transistors.

8 Not Met or Not Built
----------------------

The rows that are not met are listed in the following table with their worst
figure in the run of section 3 (extracted core). Their causes and the changes
tried are in the design notes and in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 26 16 12 46

   * - Row
     - Worst
     - Limit
     - Where
   * - ramp_time
     - 13.28 us
     - 5 us
     - 100 us supply ramp at fast_hot
   * - wake_release_mismatch
     - 5.259 us
     - 5 us
     - load released 2.5 us after EN at fast_hot
   * - rewake_release
     - 5.130 us
     - 5 us
     - EN falling 20 ns after a 5 to 0.1 mA release, at slow_cold
   * - rewake_release_mismatch
     - 5.484 us
     - 5 us
     - EN falling 50 ns after the release, at slow_cold
   * - detector_knee
     - 0.2974%
     - 0.3%
     - inner edge of mean and 3 sigma at slow_cold
   * - sink_knee
     - 0.1236%
     - 0.3%
     - inner edge of mean and 3 sigma at slow_cold
   * - psrr_10k (stretch)
     - 18.73 dB
     - 25 dB
     - 5 mA at fast_hot

On the 100 us ramp VIN keeps rising at 19.5 mV/us after 1.70 V, PG must follow
it through Cc, and the pair needs an error near 1.2% for that current, so VOUT
enters the band only when the ramp stops; the 10 us ramp, and the 100 us ramp
at slow_cold, meet ramp_time. In wake_release_mismatch a release at the end of
the wake ramp leaves a 0.1 mA wake-up at fast_hot, where the boosts are
weakest. In rewake_release and rewake_release_mismatch VOUT starts about 9%
high with PG clamped at VIN, falls at the load's rate and dips once the boosts
pull PG down, and the rest is left to the linear loop. The overshoot sink
starts where UBG starts, about 0.17% inside the detector's knee, and the
detector thresholds that move both knees out slow the release rows. For
psrr_10k the loop gain at 10 kHz is only about 8.7.

ngspice pz stops at its iteration limit or returns spurious poles in the first
stage on the full open loop, so the budget bench runs it on the loop's linear
small-signal equivalent. There it found the loop pole at every load at
slow_cold and fast_hot and stopped at its iteration limit at 1 mA at tt, where
the AC pole of the full open loop stands in for row budget_dominant_pole.

At the process and passive crossings (VILMO at the Crossings, commit b2b317c)
ramp_time misses on the 100 us ramp at tt (5.77 us), sf_hot (13.24 us), fs_hot
(12.90 us) and ff_passives_high (13.32 us), and rewake_release at ss_hot_low
(5.56 us). Every other row holds at every crossing, wake_time, wake_overshoot
and wake_release included (4.56 us and 4.66% at most).

VILMO-D, the digital LDO that shares the error budget, is described in the
README, section 6 (VILMO-D, the Digital LDO).
