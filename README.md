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
While EN rises, a coarse and a fine boost, which act only while VOUT is low, and a
window tail that a transistor timer ends, let the amplifier slew Cc.

## 1 Block Diagram

```
             VIN ──────────────┬───────────────────────┬──────────────
                               │                       │
   EN ──► vilmo_enable ── PG clamp, VOUT discharge      │
            │ ENB                                      │
            ▼                                          │
   IBIAS ─► vilmo_bias ── NBIAS, NBOOST ──► vilmo_ea ──PG──► vilmo_pass ──► VOUT
            (mirror, boost timer)          ▲   ▲         (pass device,        │
                                VREF ──────┘   │          Cc, Mz, replica)     │
                                               └── FB ── vilmo_divider ◄──────┘
```

The blocks and their ports are listed in the following table.

| Block         | File                      | Ports                               |
|---------------|---------------------------|-------------------------------------|
| vilmo         | spice/vilmo.spice         | VIN VSS EN VREF IBIAS VOUT          |
| vilmo_ea      | spice/vilmo_ea.spice      | VIN VSS VREF FB PG NBIAS NBOOST     |
| vilmo_pass    | spice/vilmo_pass.spice    | VIN VSS PG VOUT NBIAS ENB           |
| vilmo_divider | spice/vilmo_divider.spice | VOUT FB VSS                         |
| vilmo_bias    | spice/vilmo_bias.spice    | VIN VSS IBIAS EN ENB NBIAS NBOOST   |
| vilmo_enable  | spice/vilmo_enable.spice  | VIN VSS EN ENB PG VOUT              |

Every block is a hand-written SPICE subcircuit of sky130_fd_pr__nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1, with estimated wire loads as explicit
capacitors.

## 2 Results

The figures in the following table come from `signoff run signoff/vilmo.toml` on
commit f7f6024, ending SIGNOFF OPEN. Every figure comes from the transistor
schematic with estimated wire loads. No layout is drawn yet, and the model row is
not measured because the model is not built. Rows whose limit has no unit are
ratios. wake_light, rz_gm, wake_plate, clamp_lead and discharge_time are the
project's own rows, the rest are the specification's. The worst figure is given
with the corner and parameters that produced it.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| function_typical | ≤ 2.5 % | 1.291 % | tt | met |
| function_corners | ≤ 2.5 % | 1.998 % | fast_hot | met |
| wake_time | ≤ 5.0 us | 3.413 us | slow_cold | met |
| undershoot | ≤ 400 mV | 312.7 mV | fast_hot | met |
| overshoot | ≤ 400 mV | 248.3 mV | fast_hot | met |
| phase_margin | ≥ 45 deg | 61.99 deg | tt iload=50u | met |
| vout_accuracy | ≥ -2.5, ≤ 2.5 % | 0.4164 % | fast_hot iload=100u temp=85 vdd=1.7 | met |
| vout_mismatch | ≥ -2.5, ≤ 2.5 % | 0.8962 % | slow_cold iload=100u temp=85, 3sigma of 30 samples | met |
| ground_current | ≤ 60 uA | 12.29 uA | tt | met |
| shutdown_current | ≤ 0.5 uA | 0.01804 uA | slow_cold temp=85 | met |
| psrr_1k | ≥ 35 dB | 36.16 dB | slow_cold | met |
| model_undershoot | ≥ -20, ≤ 20 % | not measured | | pending, model not built |
| wake_light | ≤ 5.0 us | 4.516 us | slow_cold iload=100u | met |
| rz_gm | ≥ 1, ≤ 3  | 2.795  | slow_cold | met |
| wake_plate | ≤ 100 mV | 81.83 mV | slow_cold iload=100u | met |
| clamp_lead | ≥ 20, ≤ 2000 ns | 97.2 ns | fast_hot temp=85 | met |
| discharge_time | ≥ 0.1, ≤ 10 us | 1.832 us | fast_hot temp=85 | met |
| undershoot_stretch | ≤ 300 mV | 312.7 mV | fast_hot | missed (stretch) |
| psrr_10k | ≥ 25 dB | 18.43 dB | fast_hot | missed (stretch) |
| budget_dominant_pole | ≥ -30, ≤ 30 % | 0.846 % | slow_cold | met against the AC pole, pz failed (stretch) |

What is not met yet or not built stands in signoff/pending, which `make check`
prints.

## 3 Use

The whole duty cycle at typical runs with the first command and prints its
figures. The second runs the unit tests, then `signoff run` on every
configuration in signoff/, and prints signoff/pending. CI (.ci/run) installs the
Python packages into build/venv and calls the second.

```
make cycle
make check
```

`make budget` prints the error budget with every block size and its reason.

## 4 Tools

The project needs ngspice 45, the SKY130 kit under PDK_ROOT, Python 3 with the
packages of requirements.txt, and `signoff`, the sign-off command of this machine
image (`signoff help`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending.

## 5 Files

| Folder  | Contents                                                          |
|---------|-------------------------------------------------------------------|
| spice/  | the five blocks and the top level                                 |
| benches/| the testbench fixture and the plain ngspice decks                 |
| vilmo/  | measurement code (phase margin, wake-up, step) and error budget   |
| signoff/| the configuration, the copied limits and the pending list         |
| tests/  | unit tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/    | design review table and design notes                              |
