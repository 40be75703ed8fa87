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
(from about 1.2% below target) and a coarse boost (from about 3.5% below)
through two threshold sinks, and both add tail current while VOUT is low. An
overshoot detector (from about 1.2% above target) adds tail current, pulls PG up
directly through a bounded path and sinks current from VOUT (about 0.38 mA at
5% above target). Every knee stays at least 0.3% of VOUT away from balance at
3 sigma of mismatch. During a wake-up a timer adds a window tail for about
10 us, and at its end the boost mirror is cut and the timer latched. A VIN
lockout holds the regulator in its EN-low state until VIN passes about
1.686 V, so a supply ramp with EN high becomes an ordinary wake-up, and while
it does ENIB holds both boosts off.

A Verilog-A model (model/vilmo.va, for OpenVAF) has the same ports and runs
whole wake, step and sleep sequences. Its parameters are fitted at each corner
from simulations of the blocks, and it runs the duty-cycle records that are
too long for transistors. The datasheet is doc/datasheet.rst.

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

| Block         | File                      | Ports                                  | Drawn |
|---------------|---------------------------|----------------------------------------|-------|
| vilmo         | spice/vilmo.spice         | VIN VSS EN VREF IBIAS VOUT             |       |
| vilmo_ea      | spice/vilmo_ea.spice      | VIN VSS VREF FB PG VOUT NBIAS NBOOST ENIB | yes |
| vilmo_pass    | spice/vilmo_pass.spice    | VIN VSS PG VOUT NBIAS ENB              | yes   |
| vilmo_divider | spice/vilmo_divider.spice | VOUT FB VSS                            |       |
| vilmo_bias    | spice/vilmo_bias.spice    | VIN VSS IBIAS EN ENIB NBIAS NBOOST     |       |
| vilmo_enable  | spice/vilmo_enable.spice  | VIN VSS ENI ENB PG VOUT                |       |
| vilmo_lockout | spice/vilmo_lockout.spice | VIN VSS EN VREF NBIAS ENI ENIB         |       |

Every block is a hand-written SPICE subcircuit of sky130_fd_pr__nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1. The undrawn blocks carry estimated wire
loads as explicit capacitors.

The drawn core is shown below (doc/vilmo_core.png, written by layout/plot.py).
The amplifier is scaled by 3.5. It covers 3,615 um^2 and the pass stage with Cc
30,200 um^2 (signoff/vilmo_core.toml run of commit 45dd872).

![Drawn core](doc/vilmo_core.png)

## 2 Results

The figures in the following tables come from `signoff run signoff/vilmo.toml`
on commit 13dce08, which ended SIGNOFF OPEN, with both planted circuit faults
caught, in about 17 minutes on 8 cores (771 s for the rows). The amplifier and
the pass stage are simulated from their extracted layout (Magic, capacitance
only, parallel fingers merged into at most 16 groups by vilmo/merge.py), and
the divider, bias, enable and lockout blocks from their schematic, which is why
signoff's own table says "on the schematic". The rows marked "model" come from
the Verilog-A model, fitted at each corner by the model bench. Min and Max are
taken over the corners and parameters of each row, each set of 30 mismatch
samples counted as its worst sample, and Typ is the tt corner where a row has
a run without parameters. Rows whose unit is empty are ratios. The same tables
are in the datasheet (doc/datasheet.rst, VILMO Capless LDO on SKY130), written
by `python3 -m vilmo.characteristics --commit 13dce08`.

The rows of the specification are listed in the following table.

| Row | Parameter | Conditions | Min | Typ | Max | Limit | Unit | Origin | Status |
|---|---|---|---|---|---|---|---|---|---|
| function_typical | whole duty cycle: worst VOUT error at its settled checkpoints, awake and asleep | tt only | 0.2570 | 0.2570 | 0.2570 | ≤ 2.5 | % | extracted core | met |
| function_corners | whole duty cycle: worst VOUT error at its settled checkpoints, awake and asleep |  | 0.2570 | 0.2570 | 0.3571 | ≤ 2.5 | % | extracted core | met |
| wake_time | EN rising to VOUT within 1% of its settled value, 1 mA load, 1 nF domain |  | 2.373 | 2.557 | 2.819 | ≤ 5 | us | extracted core | met |
| undershoot | load step 0.1 to 5 mA, 100 ns edges |  | 226.0 | 258.7 | 288.8 | ≤ 400 | mV | extracted core | met |
| overshoot | load step 5 to 0.1 mA, 100 ns edges |  | 178.4 | 190.2 | 203.5 | ≤ 400 | mV | extracted core | met |
| undershoot_stretch | load step 0.1 to 5 mA, 100 ns edges |  | 226.0 | 258.7 | 288.8 | ≤ 300 | mV | extracted core | stretch, met |
| phase_margin | loop gain phase margin at 50 uA and at 5 mA | iload 50u, 5m | 61.78 |  | 88.57 | ≥ 45 | deg | extracted core | met |
| vout_accuracy | VOUT error from 1.40 V over supply, load and temperature, untrimmed | vdd 1.7, 1.95, temp -20, 85, iload 100u, 5m | 0.008571 |  | 0.3229 | ≥ -2.5, ≤ 2.5 | % | extracted core | met |
| vout_mismatch | VOUT error from 1.40 V, mean and 3 sigma of mismatch, untrimmed | temp -20, 85, iload 100u, 5m, mean and 3 sigma of 30 samples | -0.3399 |  | 0.7163 | ≥ -2.5, ≤ 2.5 | % | extracted core | met |
| ground_current | supply current less load current at a 0.1 mA load | tt only | 34.64 | 34.64 | 34.64 | ≤ 60 | uA | extracted core | met |
| shutdown_current | supply current with EN low and VOUT discharged, at 85 C | temp 85 | 0.03045 |  | 0.03167 | ≤ 0.5 | uA | extracted core | met |
| psrr_1k | VIN to VOUT rejection at 1 kHz, 5 mA load |  | 38.39 | 38.75 | 38.91 | ≥ 35 | dB | extracted core | met |
| psrr_10k | VIN to VOUT rejection at 10 kHz, 5 mA load |  | 18.43 | 18.80 | 18.96 | ≥ 25 | dB | extracted core | stretch, unmet |
| model_undershoot | model undershoot against the transistors on the same load step |  | -6.938 | -6.938 | -6.203 | ≥ -20, ≤ 20 | % | model | met |
| budget_dominant_pole | zero-value time constant estimate of the dominant pole against ngspice pz, at each load |  | -0.3790 |  | 0.01700 | ≥ -30, ≤ 30 | % | extracted core | stretch, met |

The project's own rows are listed in the following table.

| Row | Parameter | Conditions | Min | Typ | Max | Limit | Unit | Origin | Status |
|---|---|---|---|---|---|---|---|---|---|
| wake_light | EN rising to VOUT within 1% of its settled value, 0.1 mA load, 1 nF domain | iload 100u | 3.324 |  | 3.350 | ≤ 5 | us | extracted core | met |
| rz_gm | nulling resistance times pass transconductance, settled operating point | iload 50u, 100u, 1m, 5m | 1.234 |  | 2.538 | ≥ 1, ≤ 3 |  | extracted core | met |
| rz_gm_mismatch | nulling resistance times pass transconductance, every mismatch sample | iload 50u, 100u, 1m, 5m, worst of 30 samples | 1.022 |  | 2.728 | ≥ 1, ≤ 3 |  | extracted core | met |
| wake_plate | inner plate of Cc against VOUT during wake-up, where Mz takes over from the wake bypass | iload 100u, 1m | 3.115 |  | 76.73 | ≤ 100 | mV | extracted core | met |
| clamp_lead | after EN falls, pass device off before the discharge switch conducts | temp 85 | 96.81 |  | 265.8 | ≥ 20, ≤ 2000 | ns | extracted core | met |
| discharge_time | EN falling to VOUT below 35 mV, from 5 mA, 1 nF domain | temp 85 | 1.818 |  | 2.946 | ≥ 0.1, ≤ 10 | us | extracted core | met |
| step_settle | load edge to VOUT within 1% of its final value, worst edge of the step bench |  | 2.087 | 2.087 | 3.317 | ≤ 5 | us | extracted core | met |
| headroom | drain-source voltage of the diode-side input device, settled and inside the boost window | vdd 1.7, temp -20, 85, iload 100u, 5m | 209.8 |  | 317.0 | ≥ 100 | mV | extracted core | met |
| startup | release from PG at TAIL and VOUT at VIN to VOUT within 1%, 5 mA | vdd 1.7, 1.8, 1.95 | 0.6651 |  | 1.592 | ≤ 5 | us | extracted core | met |
| wake_overshoot | VOUT above its settled value after EN, 0.1 and 1 mA; a project bound well inside the 400 mV that load steps may take | iload 100u, 1m | 0.03046 |  | 4.180 | ≤ 5 | % | extracted core | met |
| function_mismatch | whole duty cycle, every mismatch sample | worst of 30 samples | 0.5977 |  | 0.6769 | ≤ 2.5 | % | extracted core | met |
| wake_mismatch | EN rising to VOUT within 1%, 0.1 and 1 mA, every mismatch sample | iload 100u, 1m, worst of 30 samples | 3.015 |  | 4.796 | ≤ 5 | us | extracted core | met |
| wake_overshoot_mismatch | VOUT above its settled value after EN, 0.1 and 1 mA, every mismatch sample | iload 100u, 1m, worst of 30 samples | 0.03761 |  | 4.899 | ≤ 5 | % | extracted core | met |
| phase_margin_mismatch | loop gain phase margin at 50 uA, every mismatch sample | iload 50u, worst of 30 samples | 57.27 |  | 60.33 | ≥ 45 | deg | extracted core | met |
| ground_current_mismatch | supply current less load current at 0.1 mA, every mismatch sample | tt only, worst of 30 samples | 37.28 |  | 37.28 | ≤ 60 | uA | extracted core | met |
| gain_margin | loop gain margin at 50 uA, 0.1, 1 and 5 mA | iload 50u, 100u, 1m, 5m | 37.58 |  | 40.59 | ≥ 10 | dB | extracted core | met |
| rewake_time | EN rising again after a sleep of 0.1 us to past the full discharge, to VOUT within 1% of its settled value | iload 100u, 1m, sleep 0.1u, 0.3u, 1u, 3u, 12u | 1.756 |  | 4.298 | ≤ 5 | us | extracted core | met |
| rewake_mismatch | EN rising again after a short and a long sleep, to VOUT within 1%, every mismatch sample | iload 100u, 1m, sleep 0.3u, 3u, worst of 30 samples | 2.313 |  | 4.782 | ≤ 5 | us | extracted core | met |
| ramp_time | supply ramp from 0 V with EN tied high, VIN at 1.70 V to VOUT within 1% of its settled value, 1 mA | ramp 10u, 100u | 1.229 |  | 13.27 | ≤ 5 | us | extracted core | unmet |
| ramp_peak | supply ramp from 0 V with EN tied high, largest VOUT excursion above its settled value, 1 mA | ramp 10u, 100u | 0.03198 |  | 1.587 | ≤ 2.5 | % | extracted core | met |
| lockout_rise | VIN at which the lockout releases, mean and 3 sigma of mismatch; 1.695 V leaves the 2.5 mV drop of the 0.5 Ohm grid at 5 mA and 2.5 mV of margin below the 1.70 V supply | temp -20, 85, mean and 3 sigma of 30 samples | 1.681 |  | 1.694 | ≤ 1.695 | V | extracted core | met |
| lockout_fall | VIN at which the lockout returns, mean and 3 sigma of mismatch; above the 1.665 V at which the amplifier with its first mirror stops regulating at fs and -20 C | temp -20, 85, mean and 3 sigma of 30 samples | 1.671 |  | 1.684 | ≥ 1.67 | V | extracted core | met |
| load_regulation | settled VOUT at 0.1 mA less VOUT at 5 mA, DC sweep; a project bound well inside the 2.5% of vout_accuracy | temp -20, 27, 85 | 2.760 |  | 3.772 | ≥ -10, ≤ 10 | mV | extracted core | met |
| model_wake | EN rising to VOUT within 1% of its settled value on the Verilog-A model with the corner's fitted parameters, 1 mA; the records run on this model |  | 2.298 | 2.500 | 2.801 | ≤ 5 | us | model | met |

On the model, 1,000 duty cycles at each corner with random loads between 0.1
and 5 mA and sleeps from 0.1 us to 1 ms ran with no failed cycle, the slowest
wake-up taking 3.50 us (fast_hot), the worst undershoot 229.9 mV and the worst
settled error 0.73% (`make records` on commit 13dce08, VILMO Duty-Cycle
Records). These figures come from the model, not from transistors.

What is not met yet or not built stands in signoff/pending, which `make check`
prints. The process and passive crossings are recorded in the crossings table
(VILMO at the Crossings), where only ramp_time misses, on the 100 us ramp
wherever VIN ends at 1.95 V.

Below the lockout threshold with EN high, NBIAS stays on, so the always-on
boosts pull PG against its clamp and the regulator draws up to about 88 uA
(fast_hot) while the pass device stays off.

## 3 Use

The whole duty cycle at typical runs with the first command and prints its
figures. The second makes build/venv from requirements.txt, draws the core into
build/gds, extracts it, runs the unit tests, then `signoff run` on every
configuration in signoff/, and prints signoff/pending. CI (.ci/run) calls the
second.

```
make cycle
make check
```

`make budget` prints the error budget with every block size and its reason.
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
by PYTHON_EXE, and `signoff`, the sign-off command of this machine image
(`signoff help`), which also runs Magic and netgen for DRC, LVS and extraction.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending.

## 5 Files

| Folder  | Contents                                                          |
|---------|-------------------------------------------------------------------|
| spice/  | the six blocks and the top level                                  |
| model/  | the Verilog-A model, compiled into build/model by OpenVAF          |
| benches/| the testbench fixture and the plain ngspice decks                 |
| layout/ | the klayout.db script of the drawn core and its picture           |
| vilmo/  | measurements, error budget, finger merging, crossings table, block fits and model bench, duty-cycle records, datasheet table and curves |
| signoff/| the configurations, the copied limits and the pending list        |
| tests/  | unit tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/    | datasheet with its table and curves, design review, design notes, crossings table, duty-cycle records and layout picture |
