# ---------------------------------------------------------------------------
# budget.py   loop error budget and dominant-pole bench
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Targets
# ---------------------------------------------------------------------------
BETA               = 1.0 / 1.4
VOUT               = 1.40
VREF               = 1.00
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
GROUND_TARGET      = 30e-6

# Every NBIAS mirror copies the 1 uA bias diode of 4 um by 2 um.
I_BIAS             = 1.0e-6
BIAS_UNIT          = 4.0 / 2.0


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
    return math.inf if excess == 0.0 else 1.0 / (cc * excess)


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


def ground_current(i_bias, i_mirrors, vout, r_divider, i_replica, i_boost=0.0):
    return i_bias + i_mirrors + vout / r_divider + i_replica + i_boost


def loop_gain(a1, gm_pass, r2, beta=BETA):
    return beta * a1 * gm_pass * r2


def db(ratio):
    return 20.0 * math.log10(ratio)


# ---------------------------------------------------------------------------
# Device tables
# ---------------------------------------------------------------------------
# DC sweeps of single devices on the kit models (tt at 27 C, ss at -20 C, ff
# at 85 C), held at the terminal voltages that they see in the regulator.
CORNERS = ("tt", "slow_cold", "fast_hot")

# Pass finger, pfet_01v8 W 10 um, L 0.25 um, source and body on VIN, VIN - 1.40 V
# across it, read at the drain current of one finger.
PASS_GEOMETRY = (10.0, 0.25)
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
PASS_FINGER_CGSO = 0.74e-15

# Input pair, nfet_01v8 four fingers of W 10 um, L 1 um, at 1.25 uA. The first
# pair of W 20 um, L 1 um had its figures from the device sweeps, and these are
# scaled from them by the ratio of the two geometries' operating points at
# VDS 0.40 V and VSB 0.38 V. Mirror load, pfet_01v8 W 20 um, L 2 um, from the
# open-loop operating point of the budget bench at 1 mA (schematic, xea.xm4).
PAIR_GEOMETRY      = (10.0, 1.0)
MIRROR_GEOMETRY    = (20.0, 2.0)
PAIR_CURRENT       = 1.25e-6
#   corner         pair gm/Id   pair gds    mirror gds
AMPLIFIER = {
    "tt":         (25.02,      1.982e-07,  2.306e-08),
    "slow_cold":  (28.52,      2.251e-07,  2.252e-08),
    "fast_hot":   (21.46,      1.740e-07,  2.541e-08),
}

# Nulling finger, pfet_01v8 W 10 um, L 0.25 um, at zero drain-source voltage,
# its gate held by a diode-connected twin on VOUT that carries the listed current.
MZ_GEOMETRY = (10.0, 0.25)
#   diode current   channel conductance
MZ_FINGER = {
    "tt": np.array([
        (0.05e-6,  1.1638e-06), (0.1e-6,  2.2693e-06), (0.2e-6,  4.4024e-06),
        (0.5e-6,   1.0430e-05), (1.0e-6,  1.9698e-05), (2.0e-6,  3.6374e-05),
        (5.0e-6,   7.7956e-05), (10.0e-6, 1.3285e-04), (20.0e-6, 2.1800e-04),
        (50.0e-6,  3.9877e-04),
    ]),
    "slow_cold": np.array([
        (0.05e-6,  1.0660e-06), (0.1e-6,  2.0786e-06), (0.2e-6,  4.0384e-06),
        (0.5e-6,   9.6317e-06), (1.0e-6,  1.8370e-05), (2.0e-6,  3.4417e-05),
        (5.0e-6,   7.5591e-05), (10.0e-6, 1.3130e-04), (20.0e-6, 2.1898e-04),
        (50.0e-6,  4.0661e-04),
    ]),
    "fast_hot": np.array([
        (0.05e-6,  1.1882e-06), (0.1e-6,  2.3173e-06), (0.2e-6,  4.4938e-06),
        (0.5e-6,   1.0610e-05), (1.0e-6,  1.9918e-05), (2.0e-6,  3.6436e-05),
        (5.0e-6,   7.6895e-05), (10.0e-6, 1.2958e-04), (20.0e-6, 2.1076e-04),
        (50.0e-6,  3.8293e-04),
    ]),
}

# Replica drain on its nfet_01v8 diode, closed-loop operating point at tt.
#   current     drain voltage
SENSE_DRAIN = np.array([
    (0.345e-6,  0.5675),
    (23.7e-6,   0.8980),
])

# res_high_po W 1 um at 27 C, tt, 16.621 kOhm at L 50 um and 32.862 kOhm at
# L 100 um. cap_mim_m3_1 of 50 um by 50 um, 5.030 pF.
RES_PER_UM         = (32.862e3 - 16.621e3) / 50.0
RES_HEADS          = 16.621e3 - 50.0 * RES_PER_UM
MIM_PER_UM2        = 5.030e-12 / 2500.0


def _local_quadratic(x, xs, ys):
    if x < xs[0] or x > xs[-1]:
        raise ValueError(f"{math.exp(x):.3g} A lies outside the device table")
    k = min(max(int(np.searchsorted(xs, x)) - 1, 0), len(xs) - 3)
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


def mz_conductance(corner, diode_current, fingers, diode_fingers):
    table = MZ_FINGER[corner]
    x = math.log(diode_current / diode_fingers)
    return fingers * math.exp(_local_quadratic(x, np.log(table[:, 0]), np.log(table[:, 1])))


def replica_share(corner, load, fingers):
    # The replica finger has VOUT less its diode voltage of source-drain
    # voltage above that of the pass device, so it carries more than 1/fingers
    # of the pass current.
    gds = pass_point(corner, load, fingers).gds
    share = load / fingers
    for _ in range(3):
        drain = float(np.interp(math.log(share), np.log(SENSE_DRAIN[:, 0]), SENSE_DRAIN[:, 1]))
        share = load / fingers * (1.0 + gds / load * (VOUT - drain))
    return share


# ---------------------------------------------------------------------------
# Netlist sizes
# ---------------------------------------------------------------------------
EXTRACTED = ROOT / "build" / "extracted"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchError(Exception):
    pass


class Element(NamedTuple):
    nodes: tuple
    model: str
    params: dict


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def block_lines(text, name):
    # Element lines of one subcircuit, continuations joined.
    text = re.sub(r"\n\s*\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    if not found:
        raise BenchError(f"no subcircuit {name}")
    lines = [line.strip() for line in found.group(2).splitlines()]
    return found.group(1).split(), [line for line in lines if line and line[0] not in "*."]


def elements(lines):
    found = {}
    for line in lines:
        words = line.lower().split()
        plain = [word for word in words if "=" not in word]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        found[plain[0]] = Element(tuple(plain[1:-1]), plain[-1], params)
    return found


def size(element, key, default="1"):
    return spice_number(element.params.get(key, default))


def geometry(element):
    return size(element, "w"), size(element, "l")


def capacitors(text):
    # explicit capacitors of the amplifier and pass stage, summed by pair of nets
    found = {}
    for block_name in ("vilmo_ea", "vilmo_pass"):
        for name, element in elements(block_lines(text, block_name)[1]).items():
            if name.startswith("c"):
                nets = frozenset(element.nodes)
                found[nets] = found.get(nets, 0.0) + spice_number(element.model)
    return found


def wire_load(found, net, apart=()):
    return sum(value for nets, value in found.items()
               if net in nets and len(nets) == 2 and not nets & set(apart))


def extracted_text():
    paths = [EXTRACTED / f"{name}.spice" for name in ("vilmo_ea", "vilmo_pass")]
    if missing := [path for path in paths if not path.is_file()]:
        raise BenchError(f"{missing[0]} is missing, run `make extracted` to write the extracted core")
    return "".join(path.read_text() for path in paths)


def read_sizes(text=None, extracted=None):
    names = ("vilmo_ea", "vilmo_pass", "vilmo_divider")
    text = text or "".join((ROOT / "spice" / f"{name}.spice").read_text() for name in names)
    amplifier, passes, divider = (elements(block_lines(text, name)[1]) for name in names)
    mirror = lambda element: I_BIAS * size(element, "m") * size(element, "w") / size(element, "l") / BIAS_UNIT

    # device tables hold one geometry each
    for path, element, wanted in (("xpass.xmp", passes["xmp"], PASS_GEOMETRY),
                                  ("xpass.xmz", passes["xmz"], MZ_GEOMETRY),
                                  ("xpass.xmr2", passes["xmr2"], MZ_GEOMETRY),
                                  ("xea.xm1", amplifier["xm1"], PAIR_GEOMETRY),
                                  ("xea.xm2", amplifier["xm2"], PAIR_GEOMETRY),
                                  ("xea.xm3", amplifier["xm3"], MIRROR_GEOMETRY),
                                  ("xea.xm4", amplifier["xm4"], MIRROR_GEOMETRY)):
        if geometry(element) != wanted:
            raise ValueError(f"{path} is W {geometry(element)[0]:g} um, L {geometry(element)[1]:g} um, "
                             f"the device table is for W {wanted[0]:g} um, L {wanted[1]:g} um")

    cc = sum(MIM_PER_UM2 * size(element, "w") * size(element, "l")
             for name, element in passes.items() if re.fullmatch(r"xcc\d+", name))
    # The schematic has no wire loads, so PG takes every capacitor on it in the extraction.
    wiring = wire_load(capacitors(extracted or extracted_text()), "pg")

    # NBIAS mirrors on VIN, the tail among them
    tails = [element for element in amplifier.values()
             if element.model.endswith("nfet_01v8") and element.nodes[1] == "nbias"]

    units = [element for name, element in divider.items() if re.fullmatch(r"xr\d+", name)]
    above = next(k for k, element in enumerate(units) if element.nodes[0] == "fb")
    r_divider = sum(RES_HEADS + RES_PER_UM * size(element, "l") for element in units)
    return SimpleNamespace(
        fingers=int(size(passes["xmp"], "m")), cc=cc, mz_fingers=int(size(passes["xmz"], "m")),
        diode_fingers=int(size(passes["xmr2"], "m")), i_tail=mirror(amplifier["xm5"]),
        i_floor=mirror(passes["xmnf"]), i_mirrors=sum(map(mirror, tails)), c_wiring=wiring,
        r_divider=r_divider, tap=(len(units) - above) / len(units))


# ---------------------------------------------------------------------------
# Budget table
# ---------------------------------------------------------------------------

class Check(NamedTuple):
    quantity: str
    value: str
    target: str
    met: bool


def budget_checks(sizes):
    fingers, cc = sizes.fingers, sizes.cc
    checks = []
    add = lambda quantity, value, target, met: checks.append(Check(quantity, value, target, met))

    # pass device
    light = pass_point("fast_hot", STEP_LOW, fingers)
    heavy = pass_point("fast_hot", STEP_HIGH, fingers)
    change = heavy.vsg - light.vsg
    add("VSG change 0.1 to 5 mA, fast_hot", f"{1e3 * change:.0f} mV",
        f"at most {1e3 * VSG_CHANGE_BUDGET:.0f} mV", round(1e3 * change) <= round(1e3 * VSG_CHANGE_BUDGET))
    headroom = pass_point("slow_cold", STEP_HIGH, fingers).vsg
    add("VSG at 5 mA, slow_cold", f"{headroom:.3f} V", f"at most {VSG_HEADROOM:.2f} V", headroom <= VSG_HEADROOM)

    # PG capacitance against the Miller capacitor
    c1 = max(pass_point(corner, STEP_HIGH, fingers).cgg for corner in CORNERS)
    c1 = c1 * (1.0 + 1.0 / fingers) + fingers * PASS_FINGER_CGSO + sizes.c_wiring
    add("C1 against Cc", f"{c1 * 1e12:.2f} pF, Cc {cc * 1e12:.1f} pF",
        f"C1 at most Cc/{CC_OVER_C1:.0f}", c1 <= cc / CC_OVER_C1)

    # nulling resistance
    figures = []
    for corner in CORNERS:
        for load in LOADS:
            diode = replica_share(corner, load, fingers) + sizes.i_floor
            rz = 1.0 / mz_conductance(corner, diode, sizes.mz_fingers, sizes.diode_fingers)
            figures.append((corner, load, rz, pass_point(corner, load, fingers).gm))
    products = [rz * gm for *_, rz, gm in figures]
    add("Rz gm_p, 50 uA to 5 mA", f"{min(products):.2f} to {max(products):.2f}",
        f"{RZ_GM_MIN:.0f} to {RZ_GM_MAX:.0f}", RZ_GM_MIN <= min(products) and max(products) <= RZ_GM_MAX)

    # loop at each corner, lightest and heaviest load
    for corner in CORNERS:
        gm_over_id, gds_pair, gds_mirror = AMPLIFIER[corner]
        gm1 = gm_over_id * sizes.i_tail / 2.0
        r1 = PAIR_CURRENT / (sizes.i_tail / 2.0) / (gds_pair + gds_mirror)
        a1 = gm1 * r1
        ugf = crossover_hz(gm1, cc)
        add(f"UGF, {corner}", f"{ugf / 1e3:.1f} kHz", f"{UGF_MIN / 1e3:.0f} to {UGF_MAX / 1e3:.0f} kHz",
            UGF_MIN <= ugf <= UGF_MAX)
        add(f"A1, {corner}", f"{db(a1):.1f} dB", f"at least {A1_MIN_DB:.0f} dB", db(a1) >= A1_MIN_DB)
        for where, load, rz, gm in figures:
            if where != corner or load not in (LOADS[0], LOADS[-1]):
                continue
            r2 = 1.0 / (pass_point(corner, load, fingers).gds + 1.0 / sizes.r_divider)
            p1 = dominant_pole(zero_value_b1(r1, c1, r2, C_LOAD, gm, cc, rz)) / (2 * math.pi)
            p2 = second_pole(gm, c1, C_LOAD, cc) / (2 * math.pi)
            zero = nulling_zero(gm, cc, rz) / (2 * math.pi)
            p3 = nulling_pole(rz, c1) / (2 * math.pi)
            margin = phase_margin_deg(ugf, p2, zero, p3, p1)
            label = f"{load * 1e3:g} mA, {corner}"
            add(f"p2 over UGF, {label}", f"{p2 / ugf:.2f}", f"at least {P2_OVER_UGF}", p2 / ugf >= P2_OVER_UGF)
            add(f"phase margin, {label}", f"{margin:.1f} deg", f"at least {PM_TARGET_DEG:.0f} deg",
                margin >= PM_TARGET_DEG)
            if load == LOADS[-1]:
                gain = db(loop_gain(a1, gm, r2))
                add(f"DC loop gain, {label}", f"{gain:.1f} dB", f"at least {LOOP_GAIN_MIN_DB:.0f} dB",
                    gain >= LOOP_GAIN_MIN_DB)

    # divider, droop and ground current
    add("divider tap", f"{sizes.tap:.4f} of VOUT", f"{VREF / VOUT:.4f}", abs(sizes.tap - VREF / VOUT) < 1e-4)
    terms = droop(light.vsg, heavy.vsg, cc, c1, C_LOAD, STEP_HIGH - STEP_LOW, EDGE_TIME, heavy.gm)
    add("droop, fast_hot", f"{1e3 * terms.total:.0f} mV ({1e3 * terms.source_gate:.0f} + "
        f"{1e3 * terms.coupling_loss:.0f} + {1e3 * terms.ramp_lag:.0f})",
        f"at most {1e3 * DROOP_BUDGET:.0f} mV", terms.total <= DROOP_BUDGET)
    replica = 2.0 * replica_share("tt", STEP_LOW, fingers) + sizes.i_floor
    ground = ground_current(I_BIAS, sizes.i_mirrors, VOUT, sizes.r_divider, replica)
    add("ground current at 0.1 mA, tt", f"{ground * 1e6:.1f} uA", f"at most {GROUND_TARGET * 1e6:.0f} uA",
        ground <= GROUND_TARGET)
    return checks


def print_rows(header, rows, stream):
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    for row in [header] + rows:
        print("  " + "  ".join(f"{str(cell):<{width}}" for cell, width in zip(row, widths)).rstrip(),
              file=stream)


def print_budget(stream=None, sizes=None):
    stream = stream or sys.stdout
    sizes = sizes or read_sizes()
    print(f"Sizes in spice/: pass device {sizes.fingers} fingers, Cc {sizes.cc * 1e12:.2f} pF, "
          f"Mz {sizes.mz_fingers} fingers on a diode of {sizes.diode_fingers}, tail {sizes.i_tail * 1e6:.2f} uA, "
          f"divider {sizes.r_divider / 1e3:.1f} kOhm", file=stream)
    print(f"Wiring on PG in build/extracted: {sizes.c_wiring * 1e15:.0f} fF\n", file=stream)
    checks = budget_checks(sizes)
    print("Budget checks", file=stream)
    print_rows(("quantity", "value", "target", "result"),
               [(*check[:3], "met" if check.met else "MISS") for check in checks], stream)
    return all(check.met for check in checks)


# ---------------------------------------------------------------------------
# Open loop at its operating point
# ---------------------------------------------------------------------------
OPEN_LOOP      = ROOT / "benches" / "openloop.sp"
LOAD_NAMES     = {50e-6: "50u", 0.1e-3: "100u", 1e-3: "1m", 5e-3: "5m"}
LINEAR_BLOCKS  = {"xea": "vilmo_ea", "xpass": "vilmo_pass", "xdiv": "vilmo_divider"}
SIGNAL_NETS    = ("fbin", "fb", "pg", "vout")
MOS_PARAMETERS = ("gm", "gmbs", "gds", "vds", "cgg", "cgs", "cgd", "cgb",
                  "cgso", "cgdo", "cgbo", "capbd", "capbs")
FAILURE        = re.compile(r"^\s*error|fatal|transient op|timestep too small|singular matrix|"
                            r"no convergence|aborted", re.IGNORECASE | re.MULTILINE)
NUMBER         = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed_values(text):
    return {match.group(1).lower(): float(match.group(2))
            for match in re.finditer(rf"(?m)^\s*(\S+)\s*=\s*({NUMBER})\s*$", text)}


def run_ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    # Line buffering keeps the warnings in their place among the printed values.
    done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", f"{name}.sp"], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = done.stdout
    (folder / f"{name}.log").write_text(log)
    problem = FAILURE.search(log)
    if done.returncode != 0 or problem:
        raise BenchError(f"{name}.sp failed ({problem.group(0).strip() if problem else done.returncode}), "
                         f"see {name}.log")
    return log


def mos_devices(cells):
    found = [(f"{instance}.{name}", element.model) for instance, block_name in LINEAR_BLOCKS.items()
             for name, element in elements(block_lines(cells, block_name)[1]).items()
             if element.model.endswith("fet_01v8")]
    return found + [("xdomain", "sky130_fd_pr__nfet_01v8")]


def operating_prints(cells):
    prints = [f"@m.{path}.m{model}[{parameter}]" for path, model in mos_devices(cells)
              for parameter in MOS_PARAMETERS]
    passes = elements(block_lines(cells, "vilmo_pass")[1])
    divider = elements(block_lines(cells, "vilmo_divider")[1])
    prints += [f"@c.xpass.{name}.c1[capacitance]" for name, element in passes.items()
               if element.model.endswith("cap_mim_m3_1") and set(element.nodes) == {"pg", "cz"}]
    return prints + [f"@r.xdiv.{name}.{part}[resistance]" for name, element in divider.items()
                     if element.model.endswith("res_high_po") for part in ("rhead", "rbody")]


def open_loop_deck(env, load, prints):
    # The committed deck, with the corner's models and cells ahead of it and
    # the operating-point prints after its regulation check.
    title, *body = OPEN_LOOP.read_text().splitlines()
    body = [re.sub(r"(?i)^\.include\s+(\S+)", lambda m: f".include {(OPEN_LOOP.parent / m[1]).resolve()}", line)
            for line in body]
    body = [f".param iload={load:.6g}" if line.startswith(".param iload") else line for line in body]
    anchor = next(k for k, line in enumerate(body) if line.startswith('echo "vout_op')) + 1
    body[anchor:anchor] = [f"print {vector}" for vector in prints]
    return "\n".join([title, f".include {env.header}", f".include {env.netlist}", *body, ""])


def mos(values, path):
    model = "pfet" if f"@m.{path}.msky130_fd_pr__pfet_01v8[gm]" in values else "nfet"
    return SimpleNamespace(**{name: values[f"@m.{path}.msky130_fd_pr__{model}_01v8[{name}]"]
                              for name in MOS_PARAMETERS})


def gate_load(device):
    return device.cgg + device.cgso + device.cgdo + device.cgbo


# ---------------------------------------------------------------------------
# Devices by role
# ---------------------------------------------------------------------------
# Magic names the drawn devices XM<n>_<i>, keeps them in several groups and
# may write source and drain either way round. The loop's devices are found
# by type, gate and channel instead, in the schematic too. The PG role takes
# every amplifier device with its channel on PG, whatever its gate.
#   role        block          type    gate    channel
ROLES = {
    "pass":     ("vilmo_pass", "pfet", "pg",   ("vin", "vout")),
    "replica":  ("vilmo_pass", "pfet", "pg",   ("vin", "rd")),
    "nulling":  ("vilmo_pass", "pfet", "zg",   ("cz", "vout")),
    "bypass":   ("vilmo_pass", "nfet", "vin",  ("cz", "vout")),
    "hold":     ("vilmo_pass", "nfet", "enb",  ("cz", "vss")),
    "pg":       ("vilmo_ea",   "fet",  None,   ("pg",)),
    "sink":     ("vilmo_ea",   "nfet", "ubg",  ("vout", "vss")),
}


def role_devices(cells, role):
    block_name, kind, gate, channel = ROLES[role]
    instance = next(instance for instance, name in LINEAR_BLOCKS.items() if name == block_name)
    found = [(f"{instance}.{name}", element)
             for name, element in elements(block_lines(cells, block_name)[1]).items()
             if element.model.endswith(f"{kind}_01v8") and gate in (None, element.nodes[1])
             and set(channel) <= {element.nodes[0], element.nodes[2]}]
    if not found:
        raise BenchError(f"{block_name} has no {role} device ({kind} with gate {gate or 'any'}, "
                         f"channel on {' and '.join(channel)})")
    return found


def role_sum(values, cells, role, net=""):
    # Overlap and junction are taken on the terminal that sits on net, so
    # groups written with source and drain swapped add up the same side.
    total = SimpleNamespace(gm=0.0, gds=0.0, gate=0.0, drain_gate=0.0, overlap=0.0, junction=0.0)
    for path, element in role_devices(cells, role):
        device = mos(values, path)
        on_drain = element.nodes[0] == net
        total.gm += device.gm
        total.gds += device.gds
        total.gate += gate_load(device)
        total.drain_gate -= device.cgd
        total.overlap += device.cgdo if on_drain else device.cgso
        total.junction += device.capbd if on_drain else device.capbs
    return total


# ---------------------------------------------------------------------------
# Zero-value time constants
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
    pg_wiring: float = 0.0
    out_wiring: float = 0.0


def loop_point(values, cells):
    group = lambda role, net="": role_sum(values, cells, role, net)
    passes, nulling, sink = group("pass", "vout"), group("nulling"), group("sink", "vout")
    amplifier = group("pg", "pg")
    wiring = capacitors(cells)
    between = lambda *nets: wiring.get(frozenset(nets), 0.0)

    # PG: amplifier output, pass and replica gates less the bridge to VOUT
    # The intrinsic gate capacitance of a reversed pass group is reported on
    # its VOUT side as well, so -cgd serves for every group.
    r1 = 1.0 / amplifier.gds
    c_bridge = passes.drain_gate + passes.overlap
    c1 = (passes.gate - c_bridge + group("replica").gate + amplifier.junction + amplifier.overlap
          + wire_load(wiring, "pg", ("vout", "cz")))

    # VOUT: pass drain, divider and overshoot sink against the domain
    divider = sum(value for vector, value in values.items() if vector.startswith("@r.xdiv."))
    r2 = 1.0 / (passes.gds + 1.0 / divider + sink.gds)
    c_load = (gate_load(mos(values, "xdomain")) + passes.junction + sink.junction
              + wire_load(wiring, "vout", ("pg", "cz")))

    # Miller branch: Mz with the wake bypass and the plate hold beside it
    # Wiring from PG to the inner plate adds to Cc. That from VOUT to the
    # inner plate is left out, because Rz shorts it.
    cc = sum(value for vector, value in values.items() if vector.startswith("@c.xpass.")) + between("pg", "cz")
    rz = 1.0 / (nulling.gds + group("bypass").gds + group("hold").gds)
    return LoopPoint(passes.gm, r1, c1, r2, c_load, cc, rz, 1.0 / nulling.gds, c_bridge + between("pg", "vout"),
                     wire_load(wiring, "pg"), wire_load(wiring, "vout"))


def zvtc_pole_hz(point):
    b1 = zero_value_b1(point.r1, point.c1, point.r2, point.c_load, point.gm_pass,
                       point.cc, point.rz, point.c_bridge)
    return dominant_pole(b1) / (2.0 * math.pi)


# ---------------------------------------------------------------------------
# Linear equivalent and pole-zero
# ---------------------------------------------------------------------------

def linear_mos(tag, nodes, device):
    # A device in reverse mode (vds below zero in its own polarity) reports gm
    # and its intrinsic capacitances with drain and source exchanged.
    drain, gate, source, body = nodes
    inner_drain, inner_source = (source, drain) if device.vds < 0.0 else (drain, source)
    return [f"g{tag}m  {inner_drain} {inner_source} {gate} {inner_source} {device.gm:.6e}",
            f"g{tag}mb {inner_drain} {inner_source} {body} {inner_source} {device.gmbs:.6e}",
            f"g{tag}ds {drain} {source} {drain} {source} {device.gds:.6e}",
            f"c{tag}gs {gate} {inner_source} {max(-device.cgs, 0.0):.6e}",
            f"c{tag}gd {gate} {inner_drain} {max(-device.cgd, 0.0):.6e}",
            f"c{tag}gb {gate} {body} {max(-device.cgb, 0.0) + device.cgbo:.6e}",
            f"c{tag}so {gate} {source} {device.cgso:.6e}",
            f"c{tag}do {gate} {drain} {device.cgdo:.6e}",
            f"c{tag}db {drain} {body} {device.capbd:.6e}",
            f"c{tag}sb {source} {body} {device.capbs:.6e}"]


def linear_deck(env, cells, values, tag):
    lines = [f"VILMO open loop, linear equivalent at {tag}",
             f"* generated by vilmo/budget.py from the operating point of budget_open_{tag}",
             f".include {env.header}"]

    # blocks, each MOSFET as its small-signal elements
    # Magic holds every floating piece of metal with 1e15 Ohm to ground. The
    # poles of those nets near 0.1 Hz sent pz astray (poles in the right half
    # plane at every load), so they are grounded here, as the estimate counts them.
    for instance, name in LINEAR_BLOCKS.items():
        ports, body = block_lines(cells, name)
        floating = {element.nodes[0] for device_name, element in elements(body).items()
                    if device_name.startswith("r") and element.nodes[1:] == ("0",)
                    and spice_number(element.model) >= 1e12}
        lines.append(f".subckt {name} {' '.join(ports)}")
        for line in body:
            device_name, element = next(iter(elements([line]).items()))
            if element.model.endswith("fet_01v8"):
                lines += linear_mos(device_name, element.nodes, mos(values, f"{instance}.{device_name}"))
            elif not set(element.nodes) & floating:
                lines.append(line)
            elif element.nodes[0] not in floating or element.nodes[1] != "0":
                lines.append(" ".join("0" if word.lower() in floating else word for word in line.split()))
        lines.append(f".ends {name}")

    # the open loop of openloop.sp, with supply and bias nets at AC ground
    deck = OPEN_LOOP.read_text()
    for instance, name in LINEAR_BLOCKS.items():
        words = re.search(rf"(?im)^{instance}\s.*$", deck)[0].split()
        lines.append(" ".join([instance, *(net if net.lower() in SIGNAL_NETS else "0" for net in words[1:-1]),
                               name]))

    # Poles and zeros are searched apart, because the combined search stopped
    # at its iteration limit at 50 and 100 uA and tt, and a stopped zero search
    # then leaves the poles intact.
    return "\n".join(lines + [
        f"cdomain vout 0 {gate_load(mos(values, 'xdomain')):.6e}",
        "vdrive fbin 0 dc 0 ac 1",
        ".control", "set num_threads=1",
        "ac dec 50 0.1m 100meg",
        "let gain = abs(v(vout))",
        "let gain_pole = gain[0] / sqrt(2)",
        "meas ac linear_pole_hz when gain=$&gain_pole fall=1",
        "pz fbin 0 vout 0 vol pol", "print all",
        "pz fbin 0 vout 0 vol zer", "print all",
        ".endc", ".end", ""])


class PoleZero(NamedTuple):
    poles: list
    zeros: list
    limited: bool
    zeros_limited: bool = False


def parse_pz(text):
    # A search that stops still prints what it found. Its warning comes ahead
    # of the pole lines when the pole search stopped and after them when the
    # zero search did.
    found = {"pole": [], "zero": []}
    places = {"pole": [], "zero": []}
    for match in re.finditer(rf"(?m)^\s*(pole|zero)\(\d+\)\s*=\s*({NUMBER})\s*,\s*({NUMBER})\s*$", text):
        found[match[1]].append(complex(float(match[2]), float(match[3])))
        places[match[1]].append(match.start())
    limits = [match.start() for match in re.finditer(r"iteration limit", text, re.IGNORECASE)]
    if not found["pole"] and not limits:
        raise BenchError("the pole-zero run printed no pole")
    first, last = (places["pole"][0], places["pole"][-1]) if places["pole"] else (math.inf, math.inf)
    return PoleZero(found["pole"], found["zero"], any(place < first for place in limits),
                    any(place > last for place in limits))


def pz_dominant_hz(result, limit_hz=1e6, cancel=0.01):
    # The open loop is stable and its devices are distinct, so a pole in the
    # right half plane or one found more than twice means that the search
    # went astray. A real pole with a zero within 1% is a cancelled pair of a
    # bias node, not the loop's pole.
    if result.limited or any(pole.real > 0.0 for pole in result.poles):
        return None
    if any(sum(abs(other - pole) <= 1e-9 * abs(pole) for other in result.poles) > 2 for pole in result.poles):
        return None
    real = [pole.real for pole in result.poles if pole.real < 0.0
            and abs(pole.imag) <= 1e-6 * abs(pole.real) and -pole.real / (2.0 * math.pi) < limit_hz]
    loop = [pole for pole in real if not any(abs(zero - pole) <= cancel * abs(pole) for zero in result.zeros)]
    return min(-pole for pole in loop) / (2.0 * math.pi) if loop else None


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

class Environment(NamedTuple):
    folder: Path
    header: Path
    netlist: Path


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    if missing := [name for name in names if not os.environ.get(name)]:
        raise BenchError(f"{', '.join(missing)} not set, the bench runs under signoff")
    env = Environment(*(Path(os.environ[name]).resolve() for name in names))
    for path in env[1:]:
        if not path.is_file() or not path.read_text().strip():
            raise BenchError(f"{path} is missing or empty")
    return env


class Poles(NamedTuple):
    load: str
    vout: float
    point: LoopPoint
    estimate: float
    pz: float
    ac: float
    linear_ac: float
    note: str
    stopped: bool


def poles_at(env, cells, prints, load):
    tag = LOAD_NAMES[load]
    values = printed_values(run_ngspice(env.folder, f"budget_open_{tag}", open_loop_deck(env, load, prints)))
    if missing := [vector for vector in prints + ["vout_op", "ac_pole_hz"] if vector.lower() not in values]:
        raise BenchError(f"budget_open_{tag} printed no {missing[0]} ({len(missing)} missing)")
    point = loop_point(values, cells)
    text = run_ngspice(env.folder, f"budget_linear_{tag}", linear_deck(env, cells, values, tag))
    linear = printed_values(text)
    if "linear_pole_hz" not in linear:
        raise BenchError(f"budget_linear_{tag} gave no AC pole")
    result = parse_pz(text)
    pz = pz_dominant_hz(result)
    note = ("pole search stopped at its iteration limit" if result.limited else "pz found no loop pole"
            if not pz else "zero search stopped at its iteration limit" if result.zeros_limited else "")
    return Poles(tag, values["vout_op"], point, zvtc_pole_hz(point), pz, values["ac_pole_hz"],
                 linear["linear_pole_hz"], note, result.limited)


def pz_figures(found):
    # loads that pz served, and where its pole search stopped
    return [(f"pz_{kind}_{poles.load}", int(flag)) for poles in found
            for kind, flag in (("found", poles.pz is not None), ("stopped", poles.stopped))]


def bench():
    env = environment()
    cells = env.netlist.read_text()
    prints = operating_prints(cells)
    found, failed = [], []
    for load in LOADS:
        try:
            found.append(poles_at(env, cells, prints, load))
        except BenchError as error:
            print(f"error: {error}", file=sys.stderr)
            failed.append(LOAD_NAMES[load])

    # Where pz stops short, the AC pole of the full open loop stands in.
    for poles in found:
        print(f"p1_error_pct = {100.0 * (poles.estimate / (poles.pz or poles.ac) - 1.0):.3f}")
    for name, flag in pz_figures(found):
        print(f"{name} = {flag}")
    print("\nDominant pole, Hz")
    print_rows(("load", "VOUT", "zero-value", "pz, linear", "AC, linear", "AC, full", "pz against AC", "note"),
               [(p.load, f"{p.vout:.4f} V", f"{p.estimate:.4g}", f"{p.pz:.4g}" if p.pz else "none",
                 f"{p.linear_ac:.4g}", f"{p.ac:.4g}", f"{100.0 * (p.pz / p.ac - 1.0):+.2f}%" if p.pz else "",
                 p.note) for p in found], sys.stdout)
    # The schematic has no wire loads since the core was drawn.
    wired = bool(capacitors(cells))
    print("\nOpen loop at its operating point")
    print_rows(("load", "gm_p", "Rz gm_p", "R1", "C1", "Cc", "Rz", "R2", "C_L", "wiring on PG, VOUT"),
               [(p.load, f"{p.point.gm_pass * 1e3:.3f} mS", f"{p.point.rz_nulling * p.point.gm_pass:.3f}",
                 f"{p.point.r1 / 1e6:.2f} MOhm", f"{p.point.c1 * 1e12:.2f} pF", f"{p.point.cc * 1e12:.2f} pF",
                 f"{p.point.rz:.1f} Ohm", f"{p.point.r2 / 1e3:.2f} kOhm", f"{p.point.c_load * 1e9:.3f} nF",
                 f"{p.point.pg_wiring * 1e15:.0f} fF, {p.point.out_wiring * 1e15:.0f} fF" if wired
                 else "none counted (schematic)") for p in found], sys.stdout)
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
        return 0 if print_budget() else 1
    except (BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
