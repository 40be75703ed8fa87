# ---------------------------------------------------------------------------
# budget.py   loop error budget, block sizes and pole bench
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Targets
# ---------------------------------------------------------------------------
BETA               = 1.0 / 1.4
VOUT               = 1.40
C_LOAD             = 1.0e-9
LOADS              = (50e-6, 0.1e-3, 1e-3, 5e-3)
STEP_LOW           = 0.1e-3
STEP_HIGH          = 5e-3
EDGE_TIME          = 100e-9

UGF_MIN            = 70e3
UGF_MAX            = 110e3
P2_OVER_UGF        = 1.3
RZ_GM_MIN          = 1.0
RZ_GM_MAX          = 3.0
CC_OVER_C1         = 8.0
A1_MIN_DB          = 41.0
LOOP_GAIN_MIN_DB   = 50.0
PM_TARGET_DEG      = 50.0

VSG_CHANGE_BUDGET  = 0.290
DROOP_BUDGET       = 0.366
VSG_HEADROOM       = 1.25

I_BIAS             = 1.0e-6
I_DIVIDER          = 5.0e-6
DIVIDER_ABOVE      = 2
DIVIDER_BELOW      = 5
GROUND_TARGET      = 30e-6

FINGER_WIDTH       = 10.0       # um, pass device and Mz
FINGER_STEP        = 10
FLOOR_SHARE        = 8.0        # share at the lightest load over the floor

# Wire loads on PG as estimated in the pass and amplifier netlists.
C1_WIRING          = 0.35e-12


# ---------------------------------------------------------------------------
# Device figures
# ---------------------------------------------------------------------------
# Operating points of the kit models (sky130.lib.spice sections tt, ss and
# ff at 27, -20 and 85 C), taken from DC sweeps of single devices held at the
# terminal voltages that they see in the regulator.

class Corner(NamedTuple):
    name: str
    process: str
    temp: float
    vdd: float


CORNERS = (
    Corner("tt",        "tt",  27.0, 1.80),
    Corner("slow_cold", "ss", -20.0, 1.70),
    Corner("fast_hot",  "ff",  85.0, 1.95),
)

# Pass device finger, pfet_01v8 W = 10 um, L = 0.25 um, source and body on
# VIN, source-drain voltage VIN - 1.40 V. Swept source-gate voltage, read at
# the listed drain current of one finger.
#   current      VSG       gm          gds         cgg
PASS_FINGER = {
    "tt": np.array([
        (0.1e-6,   0.6623,  1.8272e-06, 6.8478e-08, 7.926e-15),
        (0.2e-6,   0.7016,  3.4186e-06, 1.3517e-07, 8.418e-15),
        (0.5e-6,   0.7569,  8.1158e-06, 3.2626e-07, 9.250e-15),
        (1.0e-6,   0.7999,  1.6017e-05, 6.2137e-07, 9.984e-15),
        (2.0e-6,   0.8433,  3.1859e-05, 1.1535e-06, 1.076e-14),
        (5.0e-6,   0.9017,  7.6905e-05, 2.5126e-06, 1.179e-14),
        (10.0e-6,  0.9485,  1.4204e-04, 4.4467e-06, 1.255e-14),
        (20.0e-6,  1.0010,  2.4534e-04, 7.8956e-06, 1.329e-14),
        (50.0e-6,  1.0885,  4.4932e-04, 1.7751e-05, 1.425e-14),
    ]),
    "slow_cold": np.array([
        (0.1e-6,   0.8133,  1.9015e-06, 9.4895e-08, 8.075e-15),
        (0.2e-6,   0.8504,  3.6998e-06, 1.8670e-07, 8.707e-15),
        (0.5e-6,   0.9002,  9.1874e-06, 4.4689e-07, 9.698e-15),
        (1.0e-6,   0.9378,  1.8503e-05, 8.4269e-07, 1.051e-14),
        (2.0e-6,   0.9753,  3.7040e-05, 1.5446e-06, 1.132e-14),
        (5.0e-6,   1.0257,  8.8411e-05, 3.3050e-06, 1.235e-14),
        (10.0e-6,  1.0668,  1.6005e-04, 5.7869e-06, 1.309e-14),
        (20.0e-6,  1.1141,  2.6926e-04, 1.0245e-05, 1.381e-14),
        (50.0e-6,  1.1955,  4.7435e-04, 2.4066e-05, 1.472e-14),
    ]),
    "fast_hot": np.array([
        (0.1e-6,   0.4903,  1.7861e-06, 5.0827e-08, 7.965e-15),
        (0.2e-6,   0.5306,  3.3070e-06, 1.0044e-07, 8.344e-15),
        (0.5e-6,   0.5888,  7.5453e-06, 2.4379e-07, 9.003e-15),
        (1.0e-6,   0.6360,  1.4390e-05, 4.6842e-07, 9.621e-15),
        (2.0e-6,   0.6849,  2.7950e-05, 8.8067e-07, 1.032e-14),
        (5.0e-6,   0.7518,  6.7010e-05, 1.9553e-06, 1.130e-14),
        (10.0e-6,  0.8053,  1.2523e-04, 3.5024e-06, 1.205e-14),
        (20.0e-6,  0.8642,  2.2102e-04, 6.2534e-06, 1.280e-14),
        (50.0e-6,  0.9594,  4.1957e-04, 1.3853e-05, 1.379e-14),
    ]),
}

# Gate overlap of one pass finger to its source (cgso of the tt operating
# point of the whole pass device at 5 mA, over its 250 fingers).
PASS_FINGER_CGSO = 0.74e-15

# Input pair, nfet_01v8 W = 20 um, L = 1 um, source at 0.45 V, 0.75 V drain to
# source, and mirror load, pfet_01v8 W = 4 um, L = 2 um, 0.6 V source-drain,
# both at 1.25 uA.
#   corner         pair gm/Id   pair gds    mirror gds
AMPLIFIER = {
    "tt":         (24.22,      1.900e-07,  3.285e-08),
    "slow_cold":  (27.35,      2.149e-07,  2.679e-08),
    "fast_hot":   (20.91,      1.677e-07,  3.398e-08),
}
PAIR_CURRENT = 1.25e-6

# Nulling device finger, pfet_01v8 W = 10 um, L = 0.25 um, at zero drain-source
# voltage, its gate held by a diode-connected twin on VOUT that carries the
# listed current. Source and body on VOUT.
#   diode current   channel conductance
MZ_FINGER = {
    "tt": np.array([
        (0.05e-6,  1.1638e-06),
        (0.1e-6,   2.2693e-06),
        (0.2e-6,   4.4024e-06),
        (0.5e-6,   1.0430e-05),
        (1.0e-6,   1.9698e-05),
        (2.0e-6,   3.6374e-05),
        (5.0e-6,   7.7956e-05),
        (10.0e-6,  1.3285e-04),
        (20.0e-6,  2.1800e-04),
        (50.0e-6,  3.9877e-04),
    ]),
    "slow_cold": np.array([
        (0.05e-6,  1.0660e-06),
        (0.1e-6,   2.0786e-06),
        (0.2e-6,   4.0384e-06),
        (0.5e-6,   9.6317e-06),
        (1.0e-6,   1.8370e-05),
        (2.0e-6,   3.4417e-05),
        (5.0e-6,   7.5591e-05),
        (10.0e-6,  1.3130e-04),
        (20.0e-6,  2.1898e-04),
        (50.0e-6,  4.0661e-04),
    ]),
    "fast_hot": np.array([
        (0.05e-6,  1.1882e-06),
        (0.1e-6,   2.3173e-06),
        (0.2e-6,   4.4938e-06),
        (0.5e-6,   1.0610e-05),
        (1.0e-6,   1.9918e-05),
        (2.0e-6,   3.6436e-05),
        (5.0e-6,   7.6895e-05),
        (10.0e-6,  1.2958e-04),
        (20.0e-6,  2.1076e-04),
        (50.0e-6,  3.8293e-04),
    ]),
}
MZ_LENGTH          = 0.25       # um
REPLICA_DIODE      = 2          # fingers of the Mz gate diode

# Drain of the replica finger on its nfet_01v8 diode (W = 2 um, L = 1 um), from
# the closed-loop operating point of the regulator at tt, 50 uA and 5 mA.
#   current     drain voltage
SENSE_DRAIN = np.array([
    (0.345e-6,  0.5675),
    (23.7e-6,   0.8980),
])

# res_high_po, W = 1 um, at 1 V and 27 C, tt: 16.621 kOhm at L = 50 um and
# 32.862 kOhm at L = 100 um.
RES_PER_UM         = (32.862e3 - 16.621e3) / 50.0
RES_HEADS          = 16.621e3 - 50.0 * RES_PER_UM

# cap_mim_m3_1, 50 um by 50 um, tt (operating point of the pass block).
MIM_UNIT           = 5.030e-12


# ---------------------------------------------------------------------------
# Loop equations
# ---------------------------------------------------------------------------

def zero_value_b1(r1, c1, r2, c_load, gm_pass, cc, rz=0.0, c_bridge=0.0):
    # c_bridge is a capacitance from PG to VOUT that bypasses Rz, such as the
    # gate-drain capacitance of the pass device.
    miller = r1 + r2 + gm_pass * r1 * r2
    return r1 * c1 + (miller + rz) * cc + miller * c_bridge + r2 * c_load


def dominant_pole(b1):
    return 1.0 / b1


def second_pole(gm_pass, c1, c_load, cc):
    return gm_pass * cc / (c1 * c_load + cc * (c1 + c_load))


def nulling_zero(gm_pass, cc, rz):
    # Positive is the right half plane. At Rz = 1/gm_p the zero is at infinity.
    excess = 1.0 / gm_pass - rz
    if excess == 0.0:
        return math.inf
    return 1.0 / (cc * excess)


def nulling_pole(rz, c1):
    return 1.0 / (rz * c1)


def crossover_hz(gm1, cc, beta=BETA):
    return beta * gm1 / (2.0 * math.pi * cc)


def phase_margin_deg(ugf, p2, zero, p3, p1=0.0):
    # All in the same unit. zero is signed as returned by nulling_zero.
    lag = math.atan(ugf / p1) if p1 > 0.0 else math.pi / 2.0
    lag += math.atan(ugf / p2) + math.atan(ugf / p3)
    if math.isfinite(zero):
        lag += math.atan(ugf / zero)
    return 180.0 - math.degrees(lag)


def slew_rate(i_tail, cc):
    return i_tail / cc


class DroopTerms(NamedTuple):
    source_gate: float
    coupling_loss: float
    ramp_lag: float
    total: float


def droop(vsg_light, vsg_heavy, cc, c1, c_load, step, edge, gm_heavy):
    # The ramp lag is the extra source-gate voltage that carries C_L dV/dt
    # while VOUT falls at the quasi-static rate of the Miller path.
    coupling = cc / (cc + c1)
    change = vsg_heavy - vsg_light
    loss = change / coupling - change
    lag = c_load * (step / edge) / (coupling * gm_heavy) ** 2
    return DroopTerms(change, loss, lag, change + loss + lag)


def ground_current(i_bias, i_tail, vout, r_divider, i_replica, i_boost=0.0):
    return i_bias + i_tail + vout / r_divider + i_replica + i_boost


def loop_gain(a1, gm_pass, r2, beta=BETA):
    return beta * a1 * gm_pass * r2


def db(ratio):
    return 20.0 * math.log10(ratio)


# ---------------------------------------------------------------------------
# Device tables
# ---------------------------------------------------------------------------

def _local_quadratic(x, xs, ys):
    if x < xs[0] or x > xs[-1]:
        raise ValueError(f"{math.exp(x):.3g} A lies outside the device table")
    k = int(np.searchsorted(xs, x))
    k = min(max(k - 1, 0), len(xs) - 3)
    if k + 3 < len(xs) and abs(x - xs[k]) > abs(x - xs[k + 3]):
        k += 1
    return float(np.polyval(np.polyfit(xs[k:k + 3], ys[k:k + 3], 2), x))


class PassPoint(NamedTuple):
    vsg: float
    gm: float
    gds: float
    cgg: float


def pass_point(corner, current, fingers):
    table = PASS_FINGER[corner]
    x = math.log(current / fingers)
    log_current = np.log(table[:, 0])
    vsg = _local_quadratic(x, log_current, table[:, 1])
    gm, gds, cgg = (fingers * math.exp(_local_quadratic(x, log_current, np.log(table[:, k])))
                    for k in (2, 3, 4))
    return PassPoint(vsg, gm, gds, cgg)


def mz_conductance(corner, diode_current, fingers, diode_fingers=REPLICA_DIODE):
    table = MZ_FINGER[corner]
    x = math.log(diode_current / diode_fingers)
    return fingers * math.exp(_local_quadratic(x, np.log(table[:, 0]), np.log(table[:, 1])))


# ---------------------------------------------------------------------------
# Block sizes
# ---------------------------------------------------------------------------

class Row(NamedTuple):
    quantity: str
    value: str
    reason: str


class Check(NamedTuple):
    quantity: str
    value: str
    target: str
    met: bool


def _pass_fingers():
    for fingers in range(FINGER_STEP, 1001, FINGER_STEP):
        try:
            light = pass_point("fast_hot", STEP_LOW, fingers)
            heavy = pass_point("fast_hot", STEP_HIGH, fingers)
            headroom = pass_point("slow_cold", STEP_HIGH, fingers)
        except ValueError:
            continue
        # Compared in whole millivolts, the resolution of the budget line.
        change = round(1e3 * (heavy.vsg - light.vsg))
        if change <= round(1e3 * VSG_CHANGE_BUDGET) and headroom.vsg <= VSG_HEADROOM:
            return fingers
    raise ValueError("no pass width meets the source-gate budget")


def _tail_mirror(low, high):
    # Fewest diode units whose integer mirror ratio lands inside the range,
    # nearest its geometric middle.
    middle = math.sqrt(low * high)
    for diode_units in range(1, 9):
        tail_units = round(middle / I_BIAS * diode_units)
        i_tail = I_BIAS * tail_units / diode_units
        if low <= i_tail <= high:
            return i_tail, diode_units, tail_units
    raise ValueError("no mirror ratio of up to 8 diode units lands in the tail range")


def replica_share(corner, load, fingers):
    # The replica finger has VOUT less its diode voltage of source-drain
    # voltage above that of the pass device, so it carries more than 1/fingers
    # of the pass current.
    point = pass_point(corner, load, fingers)
    share = load / fingers
    for _ in range(3):
        drain = float(np.interp(math.log(share), np.log(SENSE_DRAIN[:, 0]), SENSE_DRAIN[:, 1]))
        share = load / fingers * (1.0 + point.gds / load * (VOUT - drain))
    return share


def _mz_figures(fingers, mz_fingers, floor):
    figures = {}
    for corner in PASS_FINGER:
        for load in LOADS:
            gm = pass_point(corner, load, fingers).gm
            diode = replica_share(corner, load, fingers) + floor
            figures[(corner, load)] = gm / mz_conductance(corner, diode, mz_fingers)
    return figures


def size_blocks():
    rows = []
    checks = []

    # pass device
    fingers = _pass_fingers()
    light = pass_point("fast_hot", STEP_LOW, fingers)
    heavy = pass_point("fast_hot", STEP_HIGH, fingers)
    headroom = pass_point("slow_cold", STEP_HIGH, fingers)
    rows.append(Row("pass device W", f"{fingers * FINGER_WIDTH / 1e3:.2f} mm, {fingers} fingers",
                    f"source-gate change {1e3 * (heavy.vsg - light.vsg):.1f} mV at fast_hot, "
                    f"budget {1e3 * VSG_CHANGE_BUDGET:.0f} mV"))
    checks.append(Check("VSG at 5 mA, slow_cold", f"{headroom.vsg:.3f} V",
                   f"at most {VSG_HEADROOM:.2f} V", headroom.vsg <= VSG_HEADROOM))

    # PG capacitance and Miller capacitor
    c1 = max(pass_point(corner.name, STEP_HIGH, fingers).cgg for corner in CORNERS)
    c1 = c1 * (1.0 + 1.0 / fingers) + fingers * PASS_FINGER_CGSO + C1_WIRING
    units = math.ceil(CC_OVER_C1 * c1 / MIM_UNIT)
    cc = units * MIM_UNIT
    coupling = cc / (cc + c1)
    rows.append(Row("C1", f"{c1 * 1e12:.2f} pF",
                    "pass and replica gates at 5 mA, worst corner, with wiring"))
    rows.append(Row("Cc", f"{cc * 1e12:.1f} pF, {units} MIM units of 50 um",
                    f"C1 at most Cc/{CC_OVER_C1:.0f}, coupling {coupling:.3f}"))

    # tail current
    low, high = 0.0, math.inf
    for corner in CORNERS:
        gm_over_id = AMPLIFIER[corner.name][0]
        per_amp = crossover_hz(gm_over_id * 0.5, cc)
        p2 = second_pole(pass_point(corner.name, LOADS[0], fingers).gm, c1, C_LOAD, cc)
        low = max(low, UGF_MIN / per_amp)
        high = min(high, UGF_MAX / per_amp, p2 / (2.0 * math.pi * P2_OVER_UGF) / per_amp)
    if low > high:
        raise ValueError("no tail current meets the crossover and second-pole targets")
    i_tail, diode_units, tail_units = _tail_mirror(low, high)
    rows.append(Row("tail current", f"{i_tail * 1e6:.2f} uA, mirror {tail_units}:{diode_units}",
                    f"crossover window and second pole hold for {low * 1e6:.2f} to "
                    f"{high * 1e6:.2f} uA"))

    # nulling device and replica
    floor = LOADS[0] / fingers / FLOOR_SHARE
    unit = _mz_figures(fingers, 1, floor)
    spread = max(unit.values()) / min(unit.values())
    mz_fingers = round(math.sqrt(max(unit.values()) * min(unit.values()))
                       / math.sqrt(RZ_GM_MIN * RZ_GM_MAX))
    figures = _mz_figures(fingers, mz_fingers, floor)
    rows.append(Row("replica ratio", f"1:{fingers}, floor {floor * 1e9:.0f} nA",
                    f"one pass finger into a diode of {REPLICA_DIODE} Mz fingers, "
                    f"floor {FLOOR_SHARE:.0f} times below the share at 50 uA"))
    rows.append(Row("Mz W", f"{mz_fingers * FINGER_WIDTH:.0f} um, {mz_fingers} fingers of L {MZ_LENGTH} um",
                    f"centres Rz gm_p in {RZ_GM_MIN:.0f} to {RZ_GM_MAX:.0f}, "
                    f"spread {spread:.2f} over loads and corners"))
    checks.append(Check("Rz gm_p, 50 uA to 5 mA", f"{min(figures.values()):.2f} to {max(figures.values()):.2f}",
                   f"{RZ_GM_MIN:.0f} to {RZ_GM_MAX:.0f}",
                   RZ_GM_MIN <= min(figures.values()) and max(figures.values()) <= RZ_GM_MAX))

    # divider
    r_unit = VOUT / I_DIVIDER / (DIVIDER_ABOVE + DIVIDER_BELOW)
    length = round((r_unit - RES_HEADS) / RES_PER_UM)
    r_divider = (DIVIDER_ABOVE + DIVIDER_BELOW) * (RES_HEADS + length * RES_PER_UM)
    rows.append(Row("divider unit", f"W 1 um, L {length} um, {r_unit / 1e3:.1f} kOhm",
                    f"{I_DIVIDER * 1e6:.0f} uA in {DIVIDER_ABOVE} units above FB "
                    f"and {DIVIDER_BELOW} below"))

    # loop checks at each corner
    for corner in CORNERS:
        gm_over_id, gds_pair, gds_mirror = AMPLIFIER[corner.name]
        gm1 = gm_over_id * i_tail / 2.0
        r1 = PAIR_CURRENT / (i_tail / 2.0) / (gds_pair + gds_mirror)
        a1 = gm1 * r1
        ugf = crossover_hz(gm1, cc)
        checks.append(Check(f"UGF, {corner.name}", f"{ugf / 1e3:.1f} kHz",
                       f"{UGF_MIN / 1e3:.0f} to {UGF_MAX / 1e3:.0f} kHz", UGF_MIN <= ugf <= UGF_MAX))
        checks.append(Check(f"A1, {corner.name}", f"{db(a1):.1f} dB",
                       f"at least {A1_MIN_DB:.0f} dB", db(a1) >= A1_MIN_DB))
        for load in (LOADS[0], LOADS[-1]):
            point = pass_point(corner.name, load, fingers)
            rz = figures[(corner.name, load)] / point.gm
            r2 = 1.0 / (point.gds + 1.0 / r_divider)
            p1 = dominant_pole(zero_value_b1(r1, c1, r2, C_LOAD, point.gm, cc, rz)) / (2 * math.pi)
            p2 = second_pole(point.gm, c1, C_LOAD, cc) / (2 * math.pi)
            zero = nulling_zero(point.gm, cc, rz) / (2 * math.pi)
            p3 = nulling_pole(rz, c1) / (2 * math.pi)
            margin = phase_margin_deg(ugf, p2, zero, p3, p1)
            label = f"{load * 1e3:g} mA, {corner.name}"
            checks.append(Check(f"p2 over UGF, {label}", f"{p2 / ugf:.2f}",
                           f"at least {P2_OVER_UGF}", p2 / ugf >= P2_OVER_UGF))
            checks.append(Check(f"phase margin, {label}", f"{margin:.1f} deg",
                           f"at least {PM_TARGET_DEG:.0f} deg", margin >= PM_TARGET_DEG))
            if load == LOADS[-1]:
                gain = db(loop_gain(a1, point.gm, r2))
                checks.append(Check(f"DC loop gain, {label}", f"{gain:.1f} dB",
                               f"at least {LOOP_GAIN_MIN_DB:.0f} dB", gain >= LOOP_GAIN_MIN_DB))

    # slew, droop and ground current
    slew = slew_rate(i_tail, cc)
    rows.append(Row("slew, unboosted", f"{slew / 1e6:.3f} V/us", "tail current over Cc"))
    terms = droop(light.vsg, heavy.vsg, cc, c1, C_LOAD, STEP_HIGH - STEP_LOW, EDGE_TIME, heavy.gm)
    checks.append(Check("droop, fast_hot", f"{1e3 * terms.total:.0f} mV "
                   f"({1e3 * terms.source_gate:.0f} + {1e3 * terms.coupling_loss:.0f} "
                   f"+ {1e3 * terms.ramp_lag:.0f})",
                   f"at most {1e3 * DROOP_BUDGET:.0f} mV", terms.total <= DROOP_BUDGET))
    replica = 2.0 * replica_share("tt", STEP_LOW, fingers) + floor
    ground = ground_current(I_BIAS, i_tail, VOUT, r_divider, replica)
    checks.append(Check("ground current at 0.1 mA, tt", f"{ground * 1e6:.1f} uA",
                   f"at most {GROUND_TARGET * 1e6:.0f} uA", ground <= GROUND_TARGET))
    return rows, checks


def _table(title, header, lines, stream):
    widths = [max(len(str(line[k])) for line in [header] + lines) for k in range(len(header))]
    print(title, file=stream)
    for line in [header] + lines:
        cells = [f"{str(cell):<{width}}" for cell, width in zip(line, widths)]
        print("  " + "  ".join(cells).rstrip(), file=stream)


def print_budget(stream=None):
    stream = stream or sys.stdout
    rows, checks = size_blocks()
    _table("Block sizes", ("quantity", "value", "reason"), [tuple(row) for row in rows], stream)
    print("", file=stream)
    _table("Budget checks", ("quantity", "value", "target", "result"),
           [(check.quantity, check.value, check.target, "met" if check.met else "MISS")
            for check in checks], stream)
    return all(check.met for check in checks)


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
MOS_MODELS     = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
MIM_MODEL      = "sky130_fd_pr__cap_mim_m3_1"
RES_MODEL      = "sky130_fd_pr__res_high_po"
TOP_PORTS      = {"vin": "vin", "vss": "0", "en": "en", "vref": "vref",
                  "ibias": "ibias", "vout": "vout"}
AC_GROUND      = {"0", "vin"}
SUFFIXES       = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                  "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchError(Exception):
    pass


class Element(NamedTuple):
    name: str
    nodes: tuple
    model: str
    params: dict


class Subcircuit(NamedTuple):
    name: str
    ports: tuple
    elements: list


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_element(line):
    tokens = re.sub(r"\s*=\s*", "=", line.lower()).split()
    params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    positional = [token for token in tokens[1:] if "=" not in token]
    name = tokens[0]
    if name[0] == "x" and len(positional) >= 2:
        return Element(name, tuple(positional[:-1]), positional[-1], params)
    if name[0] in "crvi" and len(positional) >= 3:
        return Element(name, tuple(positional[:2]), " ".join(positional[2:]), params)
    if name[0] == "b" and len(positional) >= 2:
        return Element(name, tuple(positional[:2]), "", params)
    raise BenchError(f"unread element line: {line!r}")


def parse_netlist(text):
    subcircuits = {}
    top = []
    current = None
    for line in _logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            tokens = line.lower().split()
            if len(tokens) < 2:
                raise BenchError(f"unnamed subcircuit: {line!r}")
            ports = tuple(token for token in tokens[2:] if "=" not in token)
            current = Subcircuit(tokens[1], ports, [])
        elif word == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif word.startswith("."):
            continue
        else:
            (current.elements if current else top).append(parse_element(line))
    if current is not None:
        raise BenchError(f"subcircuit {current.name} has no .ends")
    return subcircuits, top


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{what} {path} is missing")
    text = path.read_text()
    if not text.strip():
        raise BenchError(f"{what} {path} is empty")
    return text


# ---------------------------------------------------------------------------
# Flattened regulator
# ---------------------------------------------------------------------------

class Device(NamedTuple):
    path: str
    nodes: tuple
    model: str
    params: dict


def flatten(top, blocks, prefix="xdut"):
    ports = {port: TOP_PORTS[port] for port in top.ports if port in TOP_PORTS}
    if len(ports) != len(top.ports):
        raise BenchError(f"{top.name} has ports {top.ports}, expected {tuple(TOP_PORTS)}")
    net = lambda node: "0" if node == "0" else ports.get(node, f"{prefix}.{node}")
    devices = []
    for instance in top.elements:
        block = blocks.get(instance.model)
        if instance.name[0] != "x" or block is None:
            raise BenchError(f"{top.name} holds {instance.name}, which is not one of the blocks")
        if len(block.ports) != len(instance.nodes):
            raise BenchError(f"{instance.name} has {len(instance.nodes)} nodes, "
                             f"{block.name} has {len(block.ports)} ports")
        inner = dict(zip(block.ports, (net(node) for node in instance.nodes)))
        for element in block.elements:
            nodes = tuple("0" if node == "0" else inner.get(node, f"{prefix}.{instance.name}.{node}")
                          for node in element.nodes)
            devices.append(Device(f"{prefix}.{instance.name}.{element.name}", nodes,
                                  element.model, element.params))
    return devices


def open_loop_subcircuit(top, blocks, feedback="fb", name="vilmo_open"):
    # Every block whose transistor gates sit on FB is fed from FBIN instead,
    # so the divider keeps loading VOUT with its own FB node left free.
    lines = [f".subckt {name} {' '.join(top.ports)} fbin"]
    amplifiers = 0
    for instance in top.elements:
        block = blocks[instance.model]
        local = [port for port, node in zip(block.ports, instance.nodes) if node == feedback]
        gated = any(element.model in MOS_MODELS and element.nodes[1] in local
                    for element in block.elements)
        nodes = [("fbin" if node == feedback and gated else node) for node in instance.nodes]
        amplifiers += gated
        lines.append(f"{instance.name} {' '.join(nodes)} {instance.model}")
    if amplifiers == 0:
        raise BenchError(f"no block of {top.name} has a transistor gate on {feedback.upper()}")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def mos_vector(device, parameter):
    return f"@m.{device.path}.m{device.model}[{parameter}]"


def mim_vector(device):
    return f"@c.{device.path}.c1[capacitance]"


def res_vectors(device):
    return [f"@r.{device.path}.{part}[resistance]" for part in ("rhead", "rbody")]


MOS_PARAMETERS = ("gm", "gds", "cgg", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd", "capbs")


class Roles(NamedTuple):
    pg: str
    plate: str
    passes: Device
    nulling: Device
    bypass: list
    pg_channel: list
    pg_gate: list
    vout_gate: list
    vout_channel: list
    miller: list
    divider: list
    pg_wiring: float
    vout_wiring: float


def _area(device):
    return spice_number(device.params.get("w", "1")) * spice_number(device.params.get("m", "1"))


def _divider_chain(devices, vout, feedback):
    # The divider is the resistor path from VOUT through FB to VSS.
    resistors = [device for device in devices if device.model == RES_MODEL]
    paths = []

    def walk(node, path):
        if node == "0":
            paths.append(path)
            return
        for device in resistors:
            if node in device.nodes[:2] and device not in path:
                walk(device.nodes[1] if device.nodes[0] == node else device.nodes[0], path + [device])

    walk(vout, [])
    chains = [path for path in paths if any(feedback in device.nodes[:2] for device in path)]
    if len(chains) != 1:
        raise BenchError(f"{len(chains)} resistor paths run from VOUT through FB to VSS, expected one")
    return chains[0]


def find_roles(devices, pg, feedback, vout="vout"):
    mos = [device for device in devices if device.model in MOS_MODELS]
    drain_source = lambda device: {device.nodes[0], device.nodes[2]}

    passes = [device for device in mos if device.nodes[1] == pg and vout in drain_source(device)]
    if not passes:
        raise BenchError("no pass device has its gate on PG and its drain on VOUT")
    passes = max(passes, key=_area)
    if passes.nodes[0] != vout:
        raise BenchError(f"the pass device {passes.path} has its source on VOUT")

    miller = [device for device in devices if device.model == MIM_MODEL and pg in device.nodes]
    plates = {node for device in miller for node in device.nodes if node != pg}
    if len(plates) != 1:
        raise BenchError(f"the Miller capacitors on PG reach {sorted(plates) or 'no net'}")
    plate = plates.pop()

    between = [device for device in mos if drain_source(device) == {plate, vout}]
    if not between:
        raise BenchError("no nulling device lies between the Miller capacitor and VOUT")
    nulling = max(between, key=_area)

    pg_channel = [device for device in mos if pg in drain_source(device)]
    pg_gate = [device for device in mos if device.nodes[1] == pg]
    vout_gate = [device for device in mos if device.nodes[1] == vout]
    vout_channel = [device for device in mos if device is not passes
                    and vout in drain_source(device) and drain_source(device) - {vout} <= AC_GROUND]

    wiring = {pg: 0.0, vout: 0.0}
    for device in devices:
        if device.path.split(".")[-1].startswith("c"):
            for node, other in (device.nodes, device.nodes[::-1]):
                if node in wiring and other in AC_GROUND:
                    wiring[node] += spice_number(device.model)
    return Roles(pg, plate, passes, nulling, [device for device in between if device is not nulling],
                 pg_channel, pg_gate, vout_gate, vout_channel, miller,
                 _divider_chain(devices, vout, feedback), wiring[pg], wiring[vout])


def role_vectors(roles):
    vectors = []
    for device in {device.path: device for device in
                   [roles.passes, roles.nulling] + roles.bypass + roles.pg_channel
                   + roles.pg_gate + roles.vout_gate + roles.vout_channel}.values():
        vectors += [mos_vector(device, parameter) for parameter in MOS_PARAMETERS]
    vectors += [mim_vector(device) for device in roles.miller]
    for device in roles.divider:
        vectors += res_vectors(device)
    return vectors


# ---------------------------------------------------------------------------
# Zero-value time constants from an operating point
# ---------------------------------------------------------------------------

class LoopPoint(NamedTuple):
    gm_pass: float
    r1: float
    c1: float
    r2: float
    c_load: float
    cc: float
    rz: float
    rz_nulling: float
    c_bridge: float


def loop_point(roles, values, vout="vout"):
    get = lambda device, parameter: values[mos_vector(device, parameter)]
    junction = lambda device, node: (
        (get(device, "capbd") + get(device, "cgdo") + max(get(device, "cdd"), 0.0))
        if device.nodes[0] == node else (get(device, "capbs") + get(device, "cgso")))

    r1 = 1.0 / sum(get(device, "gds") for device in roles.pg_channel)

    c1 = roles.pg_wiring
    c_bridge = 0.0
    for device in roles.pg_gate:
        overlap = get(device, "cgso") + get(device, "cgdo") + get(device, "cgbo")
        if device is roles.passes:
            bridge = abs(get(device, "cgd")) + get(device, "cgdo")
            c1 += get(device, "cgg") + overlap - bridge
            c_bridge += bridge
        else:
            c1 += get(device, "cgg") + overlap
    for device in roles.pg_channel:
        if device.nodes[3] != roles.pg:
            c1 += junction(device, roles.pg)

    c_load = roles.vout_wiring
    for device in roles.vout_gate:
        c_load += get(device, "cgg") + get(device, "cgso") + get(device, "cgdo") + get(device, "cgbo")
    for device in roles.vout_channel:
        if device.nodes[3] != vout:
            c_load += junction(device, vout)
    c_load += get(roles.passes, "capbd") + max(get(roles.passes, "cdd"), 0.0)

    divider = sum(values[vector] for device in roles.divider for vector in res_vectors(device))
    r2 = 1.0 / (get(roles.passes, "gds") + 1.0 / divider
                + sum(get(device, "gds") for device in roles.vout_channel))

    g_nulling = get(roles.nulling, "gds")
    rz = 1.0 / (g_nulling + sum(get(device, "gds") for device in roles.bypass))
    cc = sum(values[mim_vector(device)] for device in roles.miller)
    return LoopPoint(get(roles.passes, "gm"), r1, c1, r2, c_load, cc, rz, 1.0 / g_nulling, c_bridge)


def zvtc_pole_hz(point):
    b1 = zero_value_b1(point.r1, point.c1, point.r2, point.c_load, point.gm_pass,
                       point.cc, point.rz, point.c_bridge)
    return dominant_pole(b1) / (2.0 * math.pi)


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------
FAILURE = re.compile(r"error|fatal|transient op|stepping failed|timestep too small|"
                     r"singular matrix|no convergence|aborted", re.IGNORECASE)
PZ_LIMIT = re.compile(r"iteration limit", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed_values(text, names):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\S+)\s*=\s*({NUMBER})\s*", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing[:4])}"
                         + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return {name: values[name.lower()] for name in names}


def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


class PoleZero(NamedTuple):
    poles: list
    zeros: list
    limited: bool


def parse_pz(text):
    found = {"pole": [], "zero": []}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(pole|zero)\(\d+\)\s*=\s*({NUMBER})\s*,\s*({NUMBER})\s*", line)
        if match:
            found[match.group(1)].append(complex(float(match.group(2)), float(match.group(3))))
    if not found["pole"] and not PZ_LIMIT.search(text):
        raise BenchError("the pole-zero run printed no pole")
    return PoleZero(found["pole"], found["zero"], bool(PZ_LIMIT.search(text)))


def pz_dominant_hz(result, limit_hz=1e6, cancel=0.01):
    # The open loop is stable and its devices are distinct, so a pole in the
    # right half plane or one found more than twice means that the search
    # went astray. A real pole with a zero within 1% is a cancelled pair of a
    # bias node, not the loop's pole.
    if result.limited or any(pole.real > 0.0 for pole in result.poles):
        return None
    if any(sum(abs(other - pole) <= 1e-9 * abs(pole) for other in result.poles) > 2
           for pole in result.poles):
        return None
    real = [pole.real for pole in result.poles
            if pole.real < 0.0 and abs(pole.imag) <= 1e-6 * abs(pole.real)
            and -pole.real / (2.0 * math.pi) < limit_hz]
    loop = [pole for pole in real
            if not any(abs(zero - pole) <= cancel * abs(pole) for zero in result.zeros)]
    if not loop:
        return None
    return min(-pole for pole in loop) / (2.0 * math.pi)


def ac_pole_hz(frequency, magnitude):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 3 or frequency.size != magnitude.size:
        raise BenchError("the AC record is too short")
    if not (np.all(np.isfinite(magnitude)) and np.all(magnitude > 0) and np.all(np.diff(frequency) > 0)):
        raise BenchError("the AC record holds a zero, a gap or an unordered frequency")
    if abs(magnitude[1] / magnitude[0] - 1.0) > 0.01:
        raise BenchError("the AC sweep does not start below the dominant pole")
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2.0))[0]
    if below.size == 0:
        raise BenchError("the AC response never falls by 3 dB")
    k = below[0]
    x = np.log([frequency[k - 1], frequency[k]])
    y = np.log([magnitude[k - 1], magnitude[k]])
    target = math.log(magnitude[0] / math.sqrt(2.0))
    return float(math.exp(x[0] + (target - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def read_ac(path):
    text = read_text(path, "AC record")
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"unread AC line in {path}: {line!r}") from None
    if len({len(row) for row in rows}) != 1 or len(rows[0]) < 3:
        raise BenchError(f"the AC record {path} is garbled")
    data = np.array(rows)
    return data[:, 0], np.hypot(data[:, 1], data[:, 2])


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
LOAD_NAMES     = {50e-6: "50u", 0.1e-3: "100u", 1e-3: "1m", 5e-3: "5m"}
VOUT_WINDOW    = 0.05
OPEN_MATCH     = 2e-3
OPEN_LIMIT     = 10e-3
SUPPLY_DROP    = 10e-3
AC_SWEEP       = "dec 20 1m 100meg"


class Environment(NamedTuple):
    folder: Path
    header: Path
    netlist: Path
    vdd: float


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    read_text(header, "SIGNOFF_HEADER")
    read_text(netlist, "SIGNOFF_NETLIST")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a voltage") from None
    return Environment(folder, header.resolve(), netlist.resolve(), vdd)


def _deck(title, env, body, control):
    return "\n".join([
        title,
        f".include {env.header}",
        f".include {env.netlist}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        body,
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        control,
        ".endc",
        ".end",
        "",
    ])


def _stimulus(load):
    return "\n".join([
        "venable_drive enb_drive 0 dc 0",
        f"vload_set     load_set  0 dc {load:.6g}",
    ])


def run_ngspice(env, name, text, allow_failure=False):
    deck = env.folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=env.folder,
                                capture_output=True, text=True)
    except OSError as error:
        if allow_failure:
            return None
        raise BenchError(f"ngspice did not run {deck}: {error}") from None
    log = result.stdout + result.stderr
    (env.folder / f"{name}.log").write_text(log)
    if allow_failure:
        return log if result.returncode == 0 else None
    problems = failures(log)
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit code {result.returncode}"
        raise BenchError(f"{deck.name} failed: {detail}; see {name}.log")
    return log


class ClosedLoop(NamedTuple):
    vout: float
    feedback: float
    point: LoopPoint


def closed_loop(env, load, roles, vectors):
    tag = LOAD_NAMES[load]
    body = "\n".join([f".include {ROOT / 'spice' / 'vilmo.spice'}", _stimulus(load),
                      "xdut vin 0 en vref ibias vout vilmo"])
    probes = ["v(vin)", "v(vout)", "v(xdut.fb)", "i(vload_sense)"]
    control = "\n".join(["op", f"print {' '.join(probes)}"] + [f"print {vector}" for vector in vectors])
    log = run_ngspice(env, f"budget_closed_{tag}", _deck(f"budget closed loop at {tag}", env, body, control))
    values = printed_values(log, probes + vectors)

    # A grid drop of a few millivolts is expected at 5 mA.
    if abs(values["v(vin)"] - env.vdd) > SUPPLY_DROP:
        raise BenchError(f"VIN is {values['v(vin)']:.4f} V at {tag}, the corner's supply is {env.vdd} V")
    vout = values["v(vout)"]
    if abs(vout / VOUT - 1.0) > VOUT_WINDOW:
        raise BenchError(f"VOUT is {vout:.4f} V at {tag}, so the loop is not in regulation")
    if abs(values["i(vload_sense)"] / load - 1.0) > 0.01:
        raise BenchError(f"the load draws {values['i(vload_sense)']:.4g} A at {tag}")
    return ClosedLoop(vout, values["v(xdut.fb)"], loop_point(roles, values))


class OpenLoop(NamedTuple):
    pole_hz: float
    from_pz: bool


def open_loop(env, load, top, blocks, closed):
    tag = LOAD_NAMES[load]
    body = "\n".join([open_loop_subcircuit(top, blocks), _stimulus(load),
                      "vfb fbin 0 dc {fbdc} ac 1",
                      "xdut vin 0 en vref ibias vout fbin vilmo_open"])

    # AC run, with one correction of FB if the open loop drifts from the
    # closed-loop operating point
    record = env.folder / f"budget_ac_{tag}.txt"
    control = "\n".join(["op", "print v(vout)", f"ac {AC_SWEEP}", f"wrdata {record.name} v(vout)"])
    feedback = closed.feedback
    for attempt in range(2):
        held = body.replace("{fbdc}", f"{feedback:.12g}")
        log = run_ngspice(env, f"budget_open_{tag}", _deck(f"budget open loop at {tag}", env, held, control))
        open_vout = printed_values(log, ["v(vout)"])["v(vout)"]
        frequency, magnitude = read_ac(record)
        if abs(open_vout - closed.vout) <= OPEN_MATCH:
            break
        feedback += (closed.vout - open_vout) / magnitude[0]
    if abs(open_vout - closed.vout) > OPEN_LIMIT:
        raise BenchError(f"the open loop sits at {open_vout:.4f} V against {closed.vout:.4f} V at {tag}")
    ac_hz = ac_pole_hz(frequency, magnitude)

    # pole-zero on the same open loop; its failures fall back on the AC pole
    control = "\n".join(["op", "pz fbin 0 vout 0 vol pz", "print all"])
    log = run_ngspice(env, f"budget_pz_{tag}", _deck(f"budget pole-zero at {tag}", env, held, control),
                      allow_failure=True)
    pz_hz = None
    if log is not None:
        try:
            pz_hz = pz_dominant_hz(parse_pz(log))
        except BenchError:
            pz_hz = None
    if pz_hz is None:
        return OpenLoop(ac_hz, False)
    return OpenLoop(pz_hz, True)


def bench():
    env = environment()
    blocks, _ = parse_netlist(read_text(env.netlist, "SIGNOFF_NETLIST"))
    tops, _ = parse_netlist(read_text(ROOT / "spice" / "vilmo.spice", "top level"))
    if "vilmo" not in tops:
        raise BenchError("the top level holds no subcircuit vilmo")
    top = tops["vilmo"]
    _, fixture = parse_netlist(read_text(ROOT / "benches" / "fixture.spice", "fixture"))
    devices = flatten(top, blocks) + [Device(element.name, element.nodes, element.model, element.params)
                                      for element in fixture]
    roles = find_roles(devices, pg="xdut.pg", feedback="xdut.fb")
    vectors = role_vectors(roles)

    failed = []
    for load in LOADS:
        tag = LOAD_NAMES[load]
        try:
            closed = closed_loop(env, load, roles, vectors)
        except BenchError as error:
            print(f"error: {error}", file=sys.stderr)
            failed.append(tag)
            continue
        point = closed.point
        estimate = zvtc_pole_hz(point)
        try:
            reference = open_loop(env, load, top, blocks, closed)
        except BenchError as error:
            print(f"error: {error}", file=sys.stderr)
            failed.append(tag)
            reference = None

        if reference is not None and not reference.from_pz:
            print(f"note: pz failed at {tag}, AC pole used")
        against = f" against {reference.pole_hz:.3f} Hz" if reference is not None else ""
        print(f"load {tag}: VOUT {closed.vout:.4f} V, p1 {estimate:.3f} Hz by zero-value time "
              f"constants{against}, gm_p {point.gm_pass * 1e3:.3f} mS, Rz {point.rz_nulling:.1f} Ohm, "
              f"R1 {point.r1 / 1e6:.2f} MOhm, C1 {point.c1 * 1e12:.2f} pF, Cc {point.cc * 1e12:.2f} pF, "
              f"R2 {point.r2 / 1e3:.3f} kOhm, C_L {point.c_load * 1e9:.3f} nF")
        if reference is not None:
            print(f"p1_error_pct = {100.0 * (estimate / reference.pole_hz - 1.0):.3f}")
        print(f"rz_gm = {point.rz_nulling * point.gm_pass:.4f}")
    if failed:
        raise BenchError(f"simulations failed at {', '.join(failed)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vilmo.budget")
    parser.add_argument("command", nargs="?", choices=("table", "bench"), default="table")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            bench()
            return 0
        print_budget()
        return 0
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
