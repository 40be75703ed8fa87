# VILMO

VILMO is a capless low-dropout regulator on SKY130 for the power-gated cores of an
edge inference accelerator. It wakes a 1.40 V domain that carries 1 nF of its own
MOS decoupling, and holds it through load steps between 0.1 and 5 mA from a supply
of 1.70 to 1.95 V, between -20 and 85 C.

A cap_mim_m3_1 Miller capacitor Cc of 40.5 pF wraps the common-source PMOS pass
device and splits the poles. Its right-half-plane zero is removed by a nulling
resistor made of a triode PMOS (Mz) on the VOUT side. The gate of Mz comes from a
diode referenced to VOUT that carries 1/250 of the pass current, so Rz follows
1/gm_p of the pass device from light to full load. A five-transistor error
amplifier with an NMOS input pair and a PMOS mirror on VIN drives the pass gate PG.

Large events are handled by steering stages that are off near balance, so they
leave the loop gain alone. One weak-inversion steering pair drives a fine boost
(from about 1.3% below target) and a coarse boost (from about 3.5% below)
through two threshold sinks, and both add tail current while VOUT is low. An
overshoot detector (from about 1.4% above target) adds tail current, pulls PG
up through a path bounded at about 5 uA and sinks current from VOUT (about
1.3 mA at 15% above target). The boost knees stay at least 0.5% of VOUT away
from the loop's balance at 3 sigma of mismatch, while the detector's knee comes
to 0.30% and the sink's to 0.12% at slow_cold (signoff/pending). A MIM
capacitor across the upper string of the divider keeps FB in step with VOUT on
the wake ramp, so the boosts end where VOUT arrives. During a wake-up a timer
adds a window tail for about 10 us, and at its end the boost mirror is cut and
the timer latched. A VIN lockout holds the regulator in its EN-low state until
VIN passes about 1.688 V, so a supply ramp with EN high becomes an ordinary
wake-up, and while it does ENIB holds both boosts off and cuts the boost
mirror.

A Verilog-A model (model/vilmo.va, for OpenVAF) has the same ports and runs
whole wake, step and sleep sequences. Its parameters are fitted at each corner
from simulations of the blocks, and it runs the duty-cycle records that are
too long for transistors. The datasheet is doc/datasheet.rst.

VILMO-D, a digital LDO for the same domain that shares this error budget, is
described in section 6.

## 1 Block Diagram

```
             VIN ──────────────┬──────────────────────────┬──────────────
                               │                          │
   EN ──► vilmo_lockout ─ENI─► vilmo_enable ── PG clamp, VOUT discharge
            (VIN vs VREF)  │      │ ENB                   │
                           │ENIB  ▼                       │
   IBIAS ─► vilmo_bias ── NBIAS, NBOOST ──► vilmo_ea ──PG──► vilmo_pass ──► VOUT
            (mirror, boost timer)            ▲   ▲   ▲      (pass device,    │
                                  VREF ──────┘   │   └VOUT   Cc, Mz, replica)│
                                                 └── FB ── vilmo_divider ◄───┘
```

The blocks and their ports are listed in the following table. The amplifier and
the pass stage are drawn (layout/vilmo_core.py), the other blocks are simulated
from their schematic.

| Block         | File                      | Ports                                     | Drawn |
|---------------|---------------------------|-------------------------------------------|-------|
| vilmo         | spice/vilmo.spice         | VIN VSS EN VREF IBIAS VOUT                |       |
| vilmo_ea      | spice/vilmo_ea.spice      | VIN VSS VREF FB PG VOUT NBIAS NBOOST ENIB | yes   |
| vilmo_pass    | spice/vilmo_pass.spice    | VIN VSS PG VOUT NBIAS ENB                 | yes   |
| vilmo_divider | spice/vilmo_divider.spice | VOUT FB VSS                               |       |
| vilmo_bias    | spice/vilmo_bias.spice    | VIN VSS IBIAS EN ENIB NBIAS NBOOST        |       |
| vilmo_enable  | spice/vilmo_enable.spice  | VIN VSS ENI ENB PG VOUT                   |       |
| vilmo_lockout | spice/vilmo_lockout.spice | VIN VSS EN VREF NBIAS ENI ENIB            |       |

Every block is a hand-written SPICE subcircuit of sky130_fd_pr__nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1. The undrawn blocks carry estimated wire
loads as explicit capacitors.

The drawn core is shown below (doc/vilmo_core.png, written by layout/plot.py).
The amplifier is scaled by 3.3. It covers 4,569 um^2 and the pass stage with Cc
30,200 um^2 (signoff/vilmo_core.toml run of commit 044b7cf).

![Drawn core](doc/vilmo_core.png)

## 2 Results

The figures in the following tables come from `signoff run signoff/vilmo.toml`
in .ci/run on a clean clone of commit 044b7cf, which ended SIGNOFF OPEN, with
both planted circuit faults caught. The amplifier and the pass stage are
simulated from their extracted layout (Magic, capacitance only, parallel
fingers merged into at most 16 groups by vilmo/merge.py), and the divider,
bias, enable and lockout blocks from their schematic, which is why signoff's
own table says "on the schematic". The rows marked "model" come from the
Verilog-A model, fitted at each corner by the model bench. Min and Max are
taken over the corners and parameters of each row, each set of 30 mismatch
samples counted as its worst sample, and Typ is the tt corner where a row has
a run without parameters. Rows whose unit is empty are ratios. The same tables
are in the datasheet (doc/datasheet.rst, VILMO Capless LDO on SKY130), written
by `python3 -m vilmo.characteristics --commit 044b7cf`. Seven rows are not met,
one of them a stretch row, and stand in signoff/pending with their reasons.

Against the run of commit 280f63b, the rows wake_overshoot,
wake_overshoot_mismatch, wake_mismatch, rewake_mismatch and wake_release are
met again, and the release rows that still miss are closer to their limit.
Some margins shrank. The 1 mA wake-up takes 3.10 us at most (3.06 us before),
the 0.1 mA wake-up 3.94 us (3.92 us) and the re-wake 4.02 us (3.90 us), because
the boosts end earlier with FB in step with VOUT and the faster lockout
returns ENI sooner. The shutdown current rose from 0.011 to 0.040 uA at 85 C,
the lowest Rz gm_p over mismatch fell from 1.048 to 1.009 against its bound of
1, and the lowest PSRR at 1 kHz from 38.70 to 38.68 dB.

The rows of the specification are listed in the following table.

| Row | Parameter | Conditions | Min | Typ | Max | Limit | Unit | Origin | Status |
|---|---|---|---|---|---|---|---|---|---|
| function_typical | whole duty cycle: worst VOUT error at its settled checkpoints, awake and asleep | tt only | 0.2352 | 0.2352 | 0.2352 | ≤ 2.5 | % | extracted core | met |
| function_corners | whole duty cycle: worst VOUT error at its settled checkpoints, awake and asleep |  | 0.2308 | 0.2352 | 0.2781 | ≤ 2.5 | % | extracted core | met |
| wake_time | EN rising to VOUT within 1% of its settled value, 1 mA load, 1 nF domain |  | 3.045 | 3.103 | 3.103 | ≤ 5 | us | extracted core | met |
| undershoot | load step 0.1 to 5 mA, 100 ns edges |  | 226.6 | 262.0 | 296.3 | ≤ 400 | mV | extracted core | met |
| overshoot | load step 5 to 0.1 mA, 100 ns edges |  | 166.8 | 184.3 | 202.8 | ≤ 400 | mV | extracted core | met |
| undershoot_stretch | load step 0.1 to 5 mA, 100 ns edges |  | 226.6 | 262.0 | 296.3 | ≤ 300 | mV | extracted core | stretch, met |
| phase_margin | loop gain phase margin at 50 uA and at 5 mA | iload 50u, 5m | 61.05 |  | 88.71 | ≥ 45 | deg | extracted core | met |
| vout_accuracy | VOUT error from 1.40 V over supply, load and temperature, untrimmed | vdd 1.7, 1.95, temp -20, 85, iload 100u, 5m | 0.009214 |  | 0.3023 | ≥ -2.5, ≤ 2.5 | % | extracted core | met |
| vout_mismatch | VOUT error from 1.40 V, mean and 3 sigma of mismatch, untrimmed | temp -20, 85, iload 100u, 5m, mean and 3 sigma of 30 samples | -0.3604 |  | 0.6534 | ≥ -2.5, ≤ 2.5 | % | extracted core | met |
| ground_current | supply current less load current at a 0.1 mA load | tt only | 22.43 | 22.43 | 22.43 | ≤ 60 | uA | extracted core | met |
| shutdown_current | supply current with EN low and VOUT discharged, at 85 C | temp 85 | 0.03871 |  | 0.03973 | ≤ 0.5 | uA | extracted core | met |
| psrr_1k | VIN to VOUT rejection at 1 kHz, 5 mA load |  | 38.68 | 39.14 | 39.41 | ≥ 35 | dB | extracted core | met |
| psrr_10k | VIN to VOUT rejection at 10 kHz, 5 mA load |  | 18.73 | 19.19 | 19.45 | ≥ 25 | dB | extracted core | stretch, unmet |
| model_undershoot | model undershoot against the transistors on the same load step |  | -4.623 | -3.912 | -2.867 | ≥ -20, ≤ 20 | % | model | met |
| budget_dominant_pole | zero-value time constant estimate of the dominant pole against ngspice pz, at each load |  | -0.2930 |  | 0.05200 | ≥ -30, ≤ 30 | % | extracted core | stretch, met |

The project's own rows are listed in the following table.

| Row | Parameter | Conditions | Min | Typ | Max | Limit | Unit | Origin | Status |
|---|---|---|---|---|---|---|---|---|---|
| wake_light | EN rising to VOUT within 1% of its settled value, 0.1 mA load, 1 nF domain | iload 100u | 3.886 |  | 3.942 | ≤ 5 | us | extracted core | met |
| rz_gm | nulling resistance times pass transconductance, settled operating point | iload 50u, 100u, 1m, 5m | 1.235 |  | 2.527 | ≥ 1, ≤ 3 |  | extracted core | met |
| rz_gm_mismatch | nulling resistance times pass transconductance, every mismatch sample | iload 50u, 100u, 1m, 5m, worst of 30 samples | 1.009 |  | 2.720 | ≥ 1, ≤ 3 |  | extracted core | met |
| wake_plate | inner plate of Cc against VOUT during wake-up, where Mz takes over from the wake bypass | iload 100u, 1m | 2.855 |  | 43.88 | ≤ 100 | mV | extracted core | met |
| clamp_lead | after EN falls, pass device off before the discharge switch conducts | temp 85 | 96.82 |  | 265.8 | ≥ 20, ≤ 2000 | ns | extracted core | met |
| discharge_time | EN falling to VOUT below 35 mV, from 5 mA, 1 nF domain | temp 85 | 1.809 |  | 2.927 | ≥ 0.1, ≤ 10 | us | extracted core | met |
| step_settle | load edge to VOUT within 1% of its final value, worst edge of the step bench |  | 1.475 | 1.829 | 2.251 | ≤ 5 | us | extracted core | met |
| headroom | drain-source voltage of the diode-side input device, settled and inside the boost window | vdd 1.7, temp -20, 85, iload 100u, 5m | 179.8 |  | 287.9 | ≥ 100 | mV | extracted core | met |
| startup | release from PG at TAIL and VOUT at VIN to VOUT within 1%, 5 mA | vdd 1.7, 1.8, 1.95 | 1.318 |  | 2.865 | ≤ 5 | us | extracted core | met |
| wake_overshoot | VOUT above its settled value after EN, 0.1 and 1 mA; a project bound well inside the 400 mV that load steps may take | iload 100u, 1m | 0.03117 |  | 4.352 | ≤ 5 | % | extracted core | met |
| function_mismatch | whole duty cycle, every mismatch sample | worst of 30 samples | 0.4646 |  | 0.5664 | ≤ 2.5 | % | extracted core | met |
| wake_mismatch | EN rising to VOUT within 1%, 0.1 and 1 mA, every mismatch sample | iload 100u, 1m, worst of 30 samples | 3.582 |  | 4.577 | ≤ 5 | us | extracted core | met |
| wake_overshoot_mismatch | VOUT above its settled value after EN, 0.1 and 1 mA, every mismatch sample | iload 100u, 1m, worst of 30 samples | 0.04280 |  | 4.736 | ≤ 5 | % | extracted core | met |
| phase_margin_mismatch | loop gain phase margin at 50 uA, every mismatch sample | iload 50u, worst of 30 samples | 58.89 |  | 60.00 | ≥ 45 | deg | extracted core | met |
| ground_current_mismatch | supply current less load current at 0.1 mA, every mismatch sample | tt only, worst of 30 samples | 24.16 |  | 24.16 | ≤ 60 | uA | extracted core | met |
| gain_margin | loop gain margin at 50 uA, 0.1, 1 and 5 mA | iload 50u, 100u, 1m, 5m | 40.25 |  | 50.16 | ≥ 10 | dB | extracted core | met |
| rewake_time | EN rising again after a sleep of 0.1 us to past the full discharge, to VOUT within 1% of its settled value | iload 100u, 1m, sleep 0.1u, 0.3u, 1u, 3u, 12u | 1.654 |  | 4.022 | ≤ 5 | us | extracted core | met |
| rewake_mismatch | EN rising again after a short and a long sleep, to VOUT within 1%, every mismatch sample | iload 100u, 1m, sleep 0.3u, 3u, worst of 30 samples | 2.371 |  | 4.535 | ≤ 5 | us | extracted core | met |
| ramp_time | supply ramp from 0 V with EN tied high, VIN at 1.70 V to VOUT within 1% of its settled value, 1 mA | ramp 10u, 100u | 2.215 |  | 13.28 | ≤ 5 | us | extracted core | unmet |
| ramp_peak | supply ramp from 0 V with EN tied high, largest VOUT excursion above its settled value, 1 mA | ramp 10u, 100u | 0.03308 |  | 1.838 | ≤ 2.5 | % | extracted core | met |
| lockout_rise | VIN at which the lockout releases, mean and 3 sigma of mismatch; 1.695 V leaves the 2.5 mV drop of the 0.5 Ohm grid at 5 mA and 2.5 mV of margin below the 1.70 V supply | temp -20, 85, mean and 3 sigma of 30 samples | 1.684 |  | 1.692 | ≤ 1.695 | V | extracted core | met |
| lockout_fall | VIN at which the lockout returns, mean and 3 sigma of mismatch; above the 1.665 V at which the amplifier with its first mirror stops regulating at fs and -20 C | temp -20, 85, mean and 3 sigma of 30 samples | 1.673 |  | 1.683 | ≥ 1.67 | V | extracted core | met |
| load_regulation | settled VOUT at 0.1 mA less VOUT at 5 mA, DC sweep; a project bound well inside the 2.5% of vout_accuracy | temp -20, 27, 85 | 2.507 |  | 3.480 | ≥ -10, ≤ 10 | mV | extracted core | met |
| model_wake | EN rising to VOUT within 1% of its settled value on the Verilog-A model with the corner's fitted parameters, 1 mA; the records run on this model |  | 2.578 | 2.682 | 2.682 | ≤ 5 | us | model | met |
| wake_release | EN rising to VOUT within 1% of its settled value, 1 or 5 mA falling to 0.1 mA in the last third of the wake ramp | iload 1m, 5m, release 1.7u, 2.1u, 2.5u, 2.9u | 3.775 |  | 4.824 | ≤ 5 | us | extracted core | met |
| wake_release_mismatch | EN rising to VOUT within 1%, load falling to 0.1 mA late in the wake ramp, every mismatch sample | iload 1m, 5m, release 2.5u, worst of 30 samples | 4.555 |  | 5.259 | ≤ 5 | us | extracted core | unmet |
| rewake_release | EN falling 20 to 100 ns after a 5 to 0.1 mA release, a sleep of 0.3 us, EN rising again to VOUT within 1% at 0.1 mA | lag 20n, 50n, 100n | 2.988 |  | 5.130 | ≤ 5 | us | extracted core | unmet |
| rewake_release_mismatch | EN falling 50 ns after a 5 to 0.1 mA release, a sleep of 0.3 us, re-wake to VOUT within 1%, every mismatch sample | lag 50n, worst of 30 samples | 3.554 |  | 5.484 | ≤ 5 | us | extracted core | unmet |
| locked_current | supply current less load current with EN high and VIN at 1.65 to 1.66 V, below the lockout threshold |  | 16.74 | 17.66 | 18.63 | ≤ 20 | uA | extracted core | met |
| fine_knee | VOUT error at which the fine boost adds 0.25 uA to the tail, open loop, mean and 3 sigma of mismatch; clear of balance, and no band left outside 1% up to it | mean and 3 sigma of 30 samples | -2.131 |  | -0.5285 | ≥ -2.5, ≤ -0.3 | % | extracted core | met |
| coarse_knee | VOUT error at which the coarse boost adds 0.25 uA to the tail, open loop, mean and 3 sigma of mismatch | mean and 3 sigma of 30 samples | -4.676 |  | -2.634 | ≥ -6, ≤ -1.5 | % | extracted core | met |
| detector_knee | VOUT error at which the overshoot detector adds 0.25 uA to the tail, open loop, mean and 3 sigma of mismatch | mean and 3 sigma of 30 samples | 0.2974 |  | 2.603 | ≥ 0.3, ≤ 3 | % | extracted core | unmet |
| sink_knee | VOUT error at which the overshoot sink draws 0.25 uA from VOUT, open loop, mean and 3 sigma of mismatch; clear of balance | mean and 3 sigma of 30 samples | 0.1236 |  | 2.221 | ≥ 0.3, ≤ 3 | % | extracted core | unmet |
| ground_current_design | supply current less load current at a 0.1 mA load; a project bound well inside the 60 uA of ground_current, for current that does nothing at balance | tt only | 22.43 | 22.43 | 22.43 | ≤ 25 | uA | extracted core | met |

On the model, 1,000 duty cycles at each corner with random loads between 0.1
and 5 mA and sleeps from 0.1 us to 1 ms ran with no failed cycle, the slowest
wake-up taking 3.22 us (fast_hot), the worst undershoot 243.3 mV and the worst
settled error 0.99% (`make records` on commit 044b7cf, VILMO Duty-Cycle
Records). These figures come from the model fitted to the present blocks at
each corner, not from transistors.

What is not met yet or not built stands in signoff/pending, which `make check`
prints. The process and passive crossings are recorded in the crossings table
(VILMO at the Crossings, `make crossings` on commit b2b317c). There ramp_time
misses on the 100 us ramp wherever VIN ends high, and the re-wake after a
release misses at ss_hot_low (5.56 us). Every other row holds at every
crossing, the light-load wake-up rows included, which missed at sf_cold, at
the fs crossings and at the passive crossings before. signoff/pending lists
each case.

Below the lockout threshold with EN high, ENIB holds both boosts off, and the
regulator draws the current of row locked_current while the pass device stays
off.

## 3 Use

The whole duty cycle at typical runs with the first command and prints its
figures. The second makes build/venv from requirements.txt, draws the core into
build/gds, extracts it, builds VILMO-D's controller for d_cosim and through
Yosys, types out its switch array, runs the unit tests, then `signoff run` on
every configuration in signoff/, which signs off both regulators, and prints
signoff/pending. CI (.ci/run) calls the second.

```
make cycle
make check
```

`make budget` prints the error budgets of both regulators with every block
size and its reason.
`make gatelevel` runs VILMO-D with its controller on the cells' transistors,
outside CI: ground current, shutdown current and the gate-level re-wake.
`make crossings` runs the process and passive crossings, outside CI, and
writes the crossings table (VILMO at the Crossings). `make records` fits the
behavioural model at tt, slow_cold and fast_hot and runs 1,000 duty cycles on
it at each, outside CI, and writes the records (VILMO Duty-Cycle Records,
doc/records.md). After `make signoff`, the datasheet's table and curves are
written from the run folder by `python3 -m vilmo.characteristics` and
`python3 -m vilmo.plots`.

## 4 Tools

The project needs ngspice 45, OpenVAF (the openvaf-reloaded build installed as
`openvaf`) for the Verilog-A model, the SKY130 kit under PDK_ROOT, Python 3
with the packages of requirements.txt, a Python with the klayout module named
by PYTHON_EXE, Icarus Verilog 13 (iverilog, vvp, and ngspice's ivlng for
d_cosim) and Yosys with read_slang for VILMO-D's controller, and `signoff`,
the sign-off command of this machine image
(`signoff help`), which also runs Magic and netgen for DRC, LVS and extraction.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending.

## 5 Files

| Folder  | Contents                                                          |
|---------|-------------------------------------------------------------------|
| spice/  | the blocks and top levels of both regulators, and the script of VILMO-D's array |
| rtl/    | VILMO-D's controller, its d_cosim wrapper, loop model and reset benches, synthesis script |
| model/  | the Verilog-A model, compiled into build/model by OpenVAF          |
| benches/| the testbench fixture and the plain ngspice decks                 |
| layout/ | the klayout.db script of the drawn core and its picture           |
| vilmo_d/| VILMO-D's measurements, error budget, logic bench runner and gate-level netlist writer |
| vilmo/  | measurements, error budget, finger merging, crossings table, block fits and model bench, duty-cycle records, datasheet table and curves |
| signoff/| the configurations, the copied limits and the pending list        |
| tests/  | unit tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/    | datasheet with its table and curves, design review, design notes, crossings table, duty-cycle records and layout picture |

## 6 VILMO-D, the Digital LDO

VILMO-D regulates the same 1.40 V domain from the same supply with a clocked
loop. Three StrongARM comparators with SR latches compare the taps of a
res_high_po divider with VREF at every rising edge of a 50 MHz clock: FB at
the target, FBH and FBL 2% below and above it. A synthesised controller turns
their decisions into a thermometer code for 64 coarse and 15 fine PMOS
switch units, each fine unit a sixteenth of a coarse one. After a wake ramp
bounded near 10 mA, a search whose stride halves at each reversal of the
target comparator runs down to single fine steps, and the loop then tracks in
fine steps with a kick of two steps in the sign of the error. A 2% tap that
fires sends it back to the search. Each unit's gate stage runs on VIN and
holds its switch off while EN is low, whatever the controller drives. The
enable block gates the logic supply and the clock, clamps the logic rail,
resets the controller from EN and releases it after the rail is up, and
discharges VOUT while asleep, behind the same VIN lockout as VILMO.

### 6.1 Block Diagram

```
  VIN ──┬───────────────────────────┬───────────────────────────────┬──────
        │                           │                               │
  EN ──► vilmo_d_enable ──ENI──────────────────────────────────► vilmo_d_array ──► VOUT
  CLK ─►  (lockout, logic rail VDDL, │ CLKG, RSTN, VDDL              (64 + 15 units,   │
  IBIAS ►  clock gate, reset,        ▼                                gate stages)     │
  VREF ─►  VOUT discharge)    vilmo_d_cmp x3 ──► vilmo_d_ctrl ──C63..C0, F14..F0──►    │
             │                 ▲  BELOW, FAR_BELOW, FAR_ABOVE                          │
  VREF ──────┴─────────────────┤                                                        │
                               └── FBH, FB, FBL ── vilmo_d_divider ◄───────────────────┘
```

The blocks and their ports are listed in the following table. Every block is a
hand-written SPICE subcircuit, except the array, which spice/vilmo_d_array.py
writes from the two unit cells, and the controller, which is SystemVerilog.
None is drawn yet.

| Block           | File                          | Ports                                             |
|-----------------|-------------------------------|---------------------------------------------------|
| vilmo_d         | spice/vilmo_d.spice           | VIN VSS EN VREF IBIAS CLK VOUT                    |
| vilmo_d_enable  | spice/vilmo_d_enable.spice    | VIN VSS EN VREF IBIAS CLK VOUT VDDL CLKG RSTN ENI |
| vilmo_d_divider | spice/vilmo_d_divider.spice   | VOUT FBH FB FBL VSS                               |
| vilmo_d_cmp     | spice/vilmo_d_cmp.spice       | VIN VSS CLK INP INN OUT                           |
| vilmo_d_ctrl    | rtl/vilmo_d_ctrl.sv           | clk rst_n below far_below far_above coarse fine   |
| vilmo_d_array   | spice/vilmo_d_array.spice     | VIN VSS VOUT EN C63..C0 F14..F0                   |
| vilmo_d_unit_coarse, vilmo_d_unit_fine | spice/vilmo_d_unit_coarse.spice, spice/vilmo_d_unit_fine.spice | VIN VSS VOUT D EN |

The function and re-wake benches (signoff/vilmo_d.toml) run the
controller's RTL in Icarus through ngspice's d_cosim
(benches/d_ctrl_rtl.spice). The ground-current, shutdown and gate-level
re-wake benches (signoff/gatelevel/vilmo_d_gl.toml, `make gatelevel`, outside
CI) run its netlist from Yosys (read_slang, sky130_fd_sc_hd, `make synth`) on
the cells' transistors, which vilmo_d/gatelevel.py writes as a SPICE
subcircuit; signoff/pending gives their figures. The loop's behaviour was first settled on a discrete-time
model around the RTL (rtl/vilmo_d_loop_tb.sv), which `python3 -m
vilmo_d.logic loop` runs at the ss, tt and ff unit currents.

### 6.2 Results

The figures in the following table come from `signoff run
signoff/vilmo_d.toml` on commit 38f8b92 (the rows) and from `python3 -m
vilmo_d.logic loop` on commit 7a32337 (the loop model, whose controller is
that of commit 38f8b92). Every block is simulated from its
schematic. The function benches run the controller's RTL, and the rows marked
gate level run its synthesised netlist on the cells' transistors. Min and Max
are taken over the corners and parameters that each row runs, and Typ is the
tt corner at the row's first load. The run ends SIGNOFF OPEN: the rows marked
"no" are not met and stand in signoff/pending with their causes, as do the
parts of VILMO-D not yet built.

| Row                 | Condition                               | Min    | Typ    | Max    | Limit        | Unit | Met |
|---------------------|-----------------------------------------|--------|--------|--------|--------------|------|-----|
| function_typical    | whole duty cycle, tt                    |        | 1.04   |        | at most 2.5  | %    | yes |
| function_corners    | whole duty cycle                        | 1.04   | 1.04   | 83.19  | at most 2.5  | %    | no  |
| wake_time           | 1 mA                                    | 2.98   | 2.98   | 5.16   | at most 5    | us   | no  |
| wake_light          | 0.1 mA                                  | 1.41   | 1.86   | 2.45   | at most 5    | us   | yes |
| wake_peak_current   | 0.1 and 1 mA                            | 3.70   | 5.56   | 14.67  | at most 10   | mA   | no  |
| undershoot          | 0.1 to 5 mA, 100 ns                     | 131    | 210    | 210    | at most 400  | mV   | yes |
| overshoot           | 5 to 0.1 mA, 100 ns                     | 104    | 164    | 259    | at most 400  | mV   | yes |
| limit_cycle         | 0.1, 1 and 5 mA                         | 1.4    | 4.7    | 15.1   | at most 21   | mV   | yes |
| vout_accuracy       | tt, 1.70 to 1.95 V, -20 to 85 C         | -0.28  |        | -0.09  | within 2.5   | %    | yes |
| ground_current      | 0.1 mA, tt, gate level                  |        | 140.95 |        | at most 60   | uA   | no  |
| shutdown_current    | 85 C, fast_hot, gate level              |        |        | 0.61   | at most 0.5  | uA   | no  |
| rewake_time         | 1 us of sleep, tt, gate level           |        | (1)    |        | at most 5    | us   | no  |
| psrr_1k             | 5 mA, quasi-static                      | 46.4   | 74.2   | 74.2   | at least 35  | dB   | yes |
| ramp_peak           | 10 us ramp, EN high, 1 mA               | 4.82   | 4.82   | (2)    | at most 2.5  | %    | no  |
| ramp_time           | 10 us ramp, EN high, 1 mA               | 3.36   | 3.36   | (2)    | at most 5    | us   | no  |

(1) After 1 us of sleep VOUT is still outside its 1% band 5.5 us after EN
rises: the gate-level loop swings by 50 to 80 mV, where the RTL loop holds
4 mV. The row now runs on the RTL controller (design note 59), and the
gate-level re-wake stands in signoff/pending, out of CI. (2) At fast_hot VOUT has not settled 10 us after the ramp. At
slow_cold the ramp peaks at 6.49% and takes 4.24 us.

The loop model holds undershoot and overshoot to 150 and 295 mV, the limit
cycle to 8.4 mV, the wake-up to 2.83 us and its peak to 9.5 mA over the ss, tt
and ff unit currents, and passes its self-checks. Its stand-ins of the plan's
first version show findings 25 and 26: a coarse mode ending on the 2% tap
overshoots by 350 mV and draws 31 mA to wake, and a pure integrator on coarse
units holds 163 mV peak to peak. A 5 mA step that lands late in a search drops
VOUT by up to 1.40 V in the model. That case is a listed miss (design note
56), and it is the fault behind the fast_hot rows. The reset test passes on
the RTL and on the gate netlist in Icarus.
