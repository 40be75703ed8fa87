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
leave the loop gain alone. A fine boost (from about 1% below target) and a
coarse boost (from 10% to 4% below) add tail current while VOUT is low, and an
overshoot detector (from about 1% above target) adds tail current, pulls PG up
directly and sinks current from VOUT (about 0.38 mA at 5% above target). During
a wake-up a timer adds a window tail for about 10 us. A VIN lockout holds the regulator in its EN-low
state until VIN passes about 1.686 V, so a supply ramp with EN high becomes an
ordinary wake-up.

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
| vilmo_ea      | spice/vilmo_ea.spice      | VIN VSS VREF FB PG VOUT NBIAS NBOOST   | yes   |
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

The figures in the following table come from `signoff run signoff/vilmo.toml` on
commit 69a132f, which
ended SIGNOFF OPEN in 11.5 minutes on 8 cores. The amplifier and the pass stage
are simulated from their extracted layout (Magic, capacitance only, parallel
fingers merged into at most 16 groups by vilmo/merge.py), and the divider, bias,
enable and lockout blocks from their schematic, which is why signoff's own table
says "on the schematic". The model row is not measured because the model is not
built. Rows whose limit has no unit are ratios. The rows from wake_light on are
the project's own, the rest are the specification's, and rows with "mismatch"
in their name hold every one of 30 samples with fixed seeds at each corner. The
worst figure is given with the corner and parameters that produced it.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| function_typical | ≤ 2.5 % | 0.257 % | tt | met |
| function_corners | ≤ 2.5 % | 0.3571 % | slow_cold | met |
| wake_time | ≤ 5 us | 2.819 us | fast_hot | met |
| undershoot | ≤ 400 mV | 288.8 mV | fast_hot | met |
| overshoot | ≤ 400 mV | 203.5 mV | fast_hot | met |
| undershoot_stretch | ≤ 300 mV | 288.8 mV | fast_hot | met (stretch) |
| phase_margin | ≥ 45 deg | 61.78 deg | tt iload=50u | met |
| vout_accuracy | ≥ -2.5, ≤ 2.5 % | 0.3229 % | fast_hot iload=100u temp=85 vdd=1.7 | met |
| vout_mismatch | ≥ -2.5, ≤ 2.5 % | 0.7163 % | fast_hot iload=100u temp=85, 3sigma of 30 samples | met |
| ground_current | ≤ 60 uA | 34.64 uA | tt | met |
| shutdown_current | ≤ 0.5 uA | 0.03167 uA | slow_cold temp=85 | met |
| psrr_1k | ≥ 35 dB | 38.39 dB | fast_hot | met |
| psrr_10k | ≥ 25 dB | 18.43 dB | fast_hot | missed, pending (stretch) |
| model_undershoot | ≥ -20, ≤ 20 % | not measured | | pending, model not built |
| budget_dominant_pole | ≥ -30, ≤ 30 % | -0.379 % | slow_cold | met (stretch) |
| wake_light | ≤ 5 us | 3.35 us | slow_cold iload=100u | met |
| rz_gm | ≥ 1, ≤ 3 | 1.234 | fast_hot iload=50u | met |
| rz_gm_mismatch | ≥ 1, ≤ 3 | 1.022 | fast_hot iload=50u sample 30 | met |
| wake_plate | ≤ 100 mV | 76.73 mV | slow_cold iload=100u | met |
| clamp_lead | ≥ 20, ≤ 2000 ns | 96.81 ns | fast_hot temp=85 | met |
| discharge_time | ≥ 0.1, ≤ 10 us | 1.818 us | fast_hot temp=85 | met |
| step_settle | ≤ 5 us | 3.317 us | slow_cold | met |
| headroom | ≥ 100 mV | 209.8 mV | fast_hot iload=100u temp=-20 vdd=1.7 | met |
| startup | ≤ 5 us | 1.592 us | fast_hot vdd=1.95 | met |
| wake_overshoot | ≤ 5 % | 4.18 % | tt iload=100u | met |
| function_mismatch | ≤ 2.5 % | 0.6769 % | slow_cold sample 30 | met |
| wake_mismatch | ≤ 5 us | 4.796 us | slow_cold iload=100u sample 11 | met |
| wake_overshoot_mismatch | ≤ 5 % | 4.899 % | tt iload=100u sample 4 | met |
| phase_margin_mismatch | ≥ 45 deg | 57.27 deg | fast_hot iload=50u sample 9 | met |
| ground_current_mismatch | ≤ 60 uA | 37.28 uA | tt sample 23 | met |
| gain_margin | ≥ 10 dB | 37.58 dB | slow_cold iload=100u | met |
| rewake_time | ≤ 5 us | 4.298 us | tt iload=100u sleep=0.1u | met |
| rewake_mismatch | ≤ 5 us | 4.782 us | slow_cold iload=100u sleep=3u sample 11 | met |
| ramp_time | ≤ 5 us | 13.27 us | fast_hot ramp=100u | missed, pending |
| ramp_peak | ≤ 2.5 % | 1.587 % | fast_hot ramp=100u | met |
| lockout_rise | ≤ 1.695 V | 1.694 V | tt temp=85, 3sigma of 30 samples | met |
| lockout_fall | ≥ 1.67 V | 1.671 V | tt temp=-20, 3sigma of 30 samples | met |

The drawn core passes its own configuration, signoff/vilmo_core.toml, with
SIGNOFF PASS on commit 45dd872: zero DRC errors in KLayout and Magic, an LVS
match in netgen for both cells, and core_phase_margin met on the extraction
(61.8 deg at tt and 50 uA at worst).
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
writes the crossings table (VILMO at the Crossings).

## 4 Tools

The project needs ngspice 45, the SKY130 kit under PDK_ROOT, Python 3 with the
packages of requirements.txt, a Python with the klayout module named by
PYTHON_EXE, and `signoff`, the sign-off command of this machine image
(`signoff help`), which also runs Magic and netgen for DRC, LVS and extraction. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending.

## 5 Files

| Folder  | Contents                                                          |
|---------|-------------------------------------------------------------------|
| spice/  | the six blocks and the top level                                  |
| benches/| the testbench fixture and the plain ngspice decks                 |
| layout/ | the klayout.db script of the drawn core and its picture           |
| vilmo/  | measurements, error budget, finger merging and the crossings table |
| signoff/| the configurations, the copied limits and the pending list        |
| tests/  | unit tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/    | design review, design notes, crossings table and layout picture   |
