# ---------------------------------------------------------------------------
# blocks.py   block benches and fits for the behavioural model
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares
from scipy.special import expit

from vilmo.budget import BenchError, printed_values, run_ngspice

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# ---------------------------------------------------------------------------
# Pass stage fit
# ---------------------------------------------------------------------------
VOUT_TARGET        = 1.40
PASS_FIT_RANGE     = (20e-6, 8e-3)
GM_LOADS           = (50e-6, 0.1e-3, 1e-3, 5e-3)
CAP_LOADS          = (0.1e-3, 5e-3)

# ---------------------------------------------------------------------------
# Fit limits
# ---------------------------------------------------------------------------
AMPLIFIER_WORST    = 0.10     # of the largest current
SINK_WORST         = 0.10     # of the largest current
LINE_WORST         = 0.10     # of the current span of the PG sweep
PASS_WORST         = 0.25     # relative, log domain
GM_ERROR           = 0.25
LEVEL_ERROR        = 0.02     # held PG against the wanted pass current

BOLTZMANN_OVER_Q   = 8.617333262e-5
ZERO_CELSIUS       = 273.15
RISE               = 1.0 - math.exp(-1.0)

AMPLIFIER_NAMES = ("i_tail", "i_window", "v_lin", "i_mod", "i_fine", "e_fine", "w_fine", "i_coarse",
                   "e_coarse_lo", "e_coarse_hi", "i_up", "e_up_lo", "e_up_hi", "r_out", "v_dm")
SINK_NAMES      = ("i_sink", "e_sink_lo", "e_sink_hi")
PASS_NAMES      = ("i_spec", "v_th", "n_p", "lambda", "v_sat")
PARAMETER_NAMES = ("ratio", "r_div", "v_nbias", "c_nbias", "t_window", *AMPLIFIER_NAMES, *SINK_NAMES, "t_boost", "t_detect", "c_ea",
                   *PASS_NAMES, "c_pg", "c_cc", "k_rz", "g_plate_off", "g_clamp", "r_dis", "t_enb")


# ---------------------------------------------------------------------------
# Model equations
# ---------------------------------------------------------------------------

def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + ZERO_CELSIUS)


def step(x, edge, width):
    return 0.5 * (1.0 + np.tanh((x - edge) / width))


def ramp(x, low, high, corner=None):
    # A sharp lower corner, where given, and a top corner softened by a fifth of the ramp
    soft_low = 0.1 * (high - low) if corner is None else corner
    soft_high = 0.1 * (high - low) if corner is None else 0.2 * (high - low)
    plus = lambda y, soft: soft * np.logaddexp(0.0, y / soft)
    return (plus(x - low, soft_low) - plus(x - high, soft_high)) / (high - low)


def amplifier_total(vid, window, p):
    return (p["i_tail"] + p["i_window"] * window + p["i_fine"] * step(vid, p["e_fine"], p["w_fine"])
            + p["i_coarse"] * ramp(vid, p["e_coarse_lo"], p["e_coarse_hi"]))


def amplifier_current(vid, window, p, pg, vin):
    # sinking out of PG is positive
    total = amplifier_total(vid, window, p)
    v_lin_eff = p["v_lin"] * np.sqrt(1.0 + total / p["i_mod"])
    return (total * np.tanh(vid / v_lin_eff) - p["i_up"] * ramp(-vid, p["e_up_lo"], p["e_up_hi"], DETECTOR_CORNER)
            + (pg - (vin - p["v_dm"])) / p["r_out"])


def sink_current(vid, p):
    return p["i_sink"] * ramp(-vid, p["e_sink_lo"], p["e_sink_hi"], DETECTOR_CORNER)


def pass_current(vsg, vsd, p, ut):
    overdrive = (vsg - p["v_th"]) / (2.0 * p["n_p"] * ut)
    return (p["i_spec"] * np.logaddexp(0.0, overdrive) ** 2 * (1.0 + p["lambda"] * vsd)
            * np.tanh(vsd / p["v_sat"]))


def pass_gm(vsg, vsd, p, ut):
    overdrive = (vsg - p["v_th"]) / (2.0 * p["n_p"] * ut)
    return (p["i_spec"] * np.logaddexp(0.0, overdrive) * expit(overdrive) / (p["n_p"] * ut)
            * (1.0 + p["lambda"] * vsd) * np.tanh(vsd / p["v_sat"]))


def pass_vsg(current, vsd, p, ut):
    # bisection on the monotonic pass law
    low, high = -1.0, 5.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if pass_current(middle, vsd, p, ut) < current else (low, middle)
    return 0.5 * (low + high)


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def series(name, values, length=None, minimum=3):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BenchError(f"{name} is not a numeric array") from None
    if array.ndim != 1 or array.size < minimum:
        raise BenchError(f"{name} holds {array.size} values, at least {minimum} are needed")
    if length is not None and array.size != length:
        raise BenchError(f"{name} holds {array.size} values against {length} of its scale")
    if not np.all(np.isfinite(array)):
        raise BenchError(f"{name} holds a value that is not finite")
    return array


def number(name, value, positive=True):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BenchError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or (positive and value <= 0.0):
        raise BenchError(f"{name} is {value:g}, a positive finite value is needed")
    return value


def rising_scale(name, values):
    array = series(name, values)
    if np.any(np.diff(array) <= 0.0):
        raise BenchError(f"{name} does not rise strictly")
    return array


def crossing(time, signal, level, rising, after=-math.inf):
    # first crossing past after, linear between samples
    above = signal >= level if rising else signal <= level
    candidates = np.nonzero(above[1:] & ~above[:-1] & (time[1:] > after))[0]
    if not candidates.size:
        return None
    k = candidates[0]
    fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
    return max(float(time[k] + fraction * (time[k + 1] - time[k])), after)


def percent(fit, measured):
    return 100.0 * (fit / measured - 1.0)


# ---------------------------------------------------------------------------
# Divider, bias and enable
# ---------------------------------------------------------------------------

def divider_parameters(vout, fb, current):
    vout, fb, current = number("VOUT", vout), number("FB", fb), number("divider current", current)
    if fb >= vout:
        raise BenchError(f"FB of {fb:g} V is not below VOUT of {vout:g} V")
    return {"ratio": fb / vout, "r_div": vout / current}


def enable_edge(time, enable, vin):
    edge = crossing(time, enable, 0.5 * vin, rising=True)
    if edge is None or enable[0] > 0.5 * vin:
        raise BenchError("EN never rises through VIN/2")
    return edge


def bias_charge(time, enable, nbias, vin, current):
    """NBIAS load as the 1 uA input sees it, from the time NBIAS takes to reach 90%."""
    time = rising_scale("time", time)
    enable = series("EN", enable, len(time))
    nbias = series("NBIAS", nbias, len(time))
    edge = enable_edge(time, enable, vin)
    final = float(nbias[-1])
    if final < 0.1:
        raise BenchError(f"NBIAS reaches only {final * 1e3:.0f} mV after EN rises")
    reached = crossing(time, nbias, 0.9 * final, rising=True, after=edge)
    if reached is None:
        raise BenchError("NBIAS never reaches 90% of its final level")
    return number("IBIAS current", current) * (reached - edge) / (0.9 * final)


def window_time(time, enable, nboost, vin):
    time = rising_scale("time", time)
    enable = series("EN", enable, len(time))
    nboost = series("NBOOST", nboost, len(time))
    edge = enable_edge(time, enable, vin)
    on_level = float(np.max(nboost[time > edge]))
    if on_level < 0.1:
        raise BenchError(f"NBOOST reaches only {on_level * 1e3:.0f} mV after EN rises")
    peak = time[time > edge][np.argmax(nboost[time > edge])]
    end = crossing(time, nboost, 0.5 * on_level, rising=False, after=peak)
    if end is None:
        raise BenchError("NBOOST never falls below half its on level, the window does not end")
    return end - edge


def enable_parameters(v_out, i_out, clamp_drop, i_clamp):
    return {"g_clamp": number("PG clamp current", i_clamp) / number("PG clamp drop", clamp_drop),
            "r_dis": number("VOUT", v_out) / number("discharge current", i_out)}


def enb_delay(time, eni, enb, vin):
    time = rising_scale("time", time)
    eni = series("ENI", eni, len(time))
    enb = series("ENB", enb, len(time))
    edge = crossing(time, eni, 0.5 * vin, rising=False)
    if edge is None or eni[0] < 0.5 * vin:
        raise BenchError("ENI never falls through VIN/2")
    rise = crossing(time, enb, 0.5 * vin, rising=True, after=edge)
    if rise is None:
        raise BenchError("ENB never rises through VIN/2 after ENI falls")
    return rise - edge


# ---------------------------------------------------------------------------
# Amplifier
# ---------------------------------------------------------------------------
# The boosts are placed outside the linear region around balance, each at
# least two widths (the coarse ramp two softening lengths) past its edge, so
# they leave the balance transconductance to the pair.
#   name          initial   low      high     scale
BOOST_FIT = (
    ("i_fine",      10.0,    0.0,     500.0,   1e-6),
    ("gap_fine",    0.002,   0.0,     0.1,     1.0),
    ("w_fine",      0.003,   5e-4,    0.03,    1.0),
    ("i_coarse",    35.0,    0.0,     2000.0,  1e-6),
    ("gap_coarse",  0.0,     0.0,     0.2,     1.0),
    ("span",        0.06,    0.01,    1.0,     1.0),
    ("i_up",        20.0,    0.0,     500.0,   1e-6),
    ("gap_up",      0.0,     0.0,     0.1,     1.0),
    ("span_up",     0.05,    0.005,   1.0,     1.0),
)

#   name      initial   low     high    scale
SINK_FIT = (
    ("i_sink",  500.0,   1.0,    1e5,    1e-6),
    ("e_sink",  0.01,    0.0,    0.2,    1.0),
    ("span",    0.05,    0.005,  1.0,    1.0),
)

BALANCE_SPAN       = 5e-3     # V either side of balance for the slope
LINEAR_DEVIATION   = 0.10     # of the balance line, edge of the linear region
BALANCE_WEIGHT     = 200.0    # uA per unit error of the balance slope
FIT_TOLERANCE      = 1e-6     # relative change of cost and parameters that ends a fit
DETECTOR_CORNER    = 0.003    # V, soft corner of the pull-up and sink ramps


class LineFit(NamedTuple):
    slope: float
    intercept: float
    worst: float
    span: float


class CurveFit(NamedTuple):
    parameters: dict
    rms: float
    worst: float
    worst_at: float
    largest: float


class AmplifierFit(NamedTuple):
    curves: CurveFit
    line: LineFit
    gm_off: float
    gm_on: float
    linear_region: tuple


def output_line(pg, current):
    pg = rising_scale("PG level", pg)
    current = series("PG current", current, len(pg))
    slope, intercept = np.polyfit(pg, current, 1)
    if slope <= 0.0:
        raise BenchError(f"PG current falls as PG rises ({slope:.3g} S), the sign convention is sinking positive")
    worst = float(np.max(np.abs(current - (slope * pg + intercept))))
    span = float(np.ptp(current))
    if worst > LINE_WORST * span:
        raise BenchError(f"PG sweep at balance is not a line, worst residual {worst * 1e9:.2f} nA "
                         f"against a span of {span * 1e9:.2f} nA")
    return LineFit(float(slope), float(intercept), worst, span)


def balance_slope(vid, current, span=BALANCE_SPAN):
    near = np.abs(vid) <= span
    if np.count_nonzero(near) < 3:
        raise BenchError(f"fewer than 3 points lie within {span * 1e3:g} mV of balance")
    slope, intercept = np.polyfit(vid[near], current[near], 1)
    if slope <= 0.0:
        raise BenchError("PG current falls with vid at balance, the sign convention is sinking positive")
    return float(slope), float(intercept)


def linear_region(vid, current, slope, intercept):
    # walk out from balance until the curve leaves its balance line by 10%
    deviation = np.abs(current - (slope * vid + intercept))
    inside = deviation <= LINEAR_DEVIATION * slope * np.abs(vid) + 1e-12
    edges = []
    for side in (vid < 0.0, vid > 0.0):
        order = np.argsort(np.abs(vid[side]))
        outside = np.nonzero(~inside[side][order])[0]
        last = outside[0] - 1 if outside.size else len(order) - 1
        if last < 0 or not outside.size:
            raise BenchError("the FB sweep shows no linear region at balance, or no boost beyond it")
        edges.append(float(np.abs(vid[side][order][last])))
    return tuple(edges)


def pair_parameters(gm_off, gm_on, i_tail, i_window):
    # The two balance slopes give v_lin and i_mod in closed form.
    gm_off, gm_on = number("gm1, window off", gm_off), number("gm1, window on", gm_on)
    i_tail, i_window = number("i_tail", i_tail), number("i_window", i_window)
    gain = (i_tail + i_window) / i_tail
    ratio = gm_on / gm_off
    if not math.sqrt(gain) < ratio < gain:
        raise BenchError(f"gm1 grows {ratio:.3f} times with the window, outside {math.sqrt(gain):.3f} to {gain:.3f} "
                         f"for a tail that grows {gain:.3f} times")
    squared = (ratio / gain) ** 2
    i_mod = (i_tail - squared * (i_tail + i_window)) / (squared - 1.0)
    return i_tail / (gm_off * math.sqrt(1.0 + i_tail / i_mod)), i_mod


def unpack(table, vector):
    return {name: value * scale for (name, *_, scale), value in zip(table, vector)}


def least_squares_fit(residual, table, what):
    start = np.array([row[1] for row in table])
    bounds = (np.array([row[2] for row in table]), np.array([row[3] for row in table]))
    try:
        # The default tolerance of 1e-8 let the fit of an amplifier with a tenfold
        # bias diode crawl past 10,000 evaluations with its residual already settled.
        result = least_squares(residual, start, bounds=bounds, x_scale="jac", max_nfev=2000,
                               ftol=FIT_TOLERANCE, xtol=FIT_TOLERANCE)
    except ValueError as error:
        raise BenchError(f"{what} fit failed: {error}") from None
    if not result.success or not np.all(np.isfinite(result.fun)):
        raise BenchError(f"{what} fit did not converge ({result.message})")
    return result.x


def amplifier_parameters(boosts, fixed, region, line, vin, pg_held):
    # The offset at balance is the PG sweep's own, so v_dm follows from the line.
    below, above = region
    p = dict(fixed)
    p.update(i_fine=boosts["i_fine"], w_fine=boosts["w_fine"], i_coarse=boosts["i_coarse"],
             i_up=boosts["i_up"])
    p["e_fine"] = above + 2.0 * boosts["w_fine"] + boosts["gap_fine"]
    p["e_coarse_lo"] = above + 0.2 * boosts["span"] + boosts["gap_coarse"]
    p["e_coarse_hi"] = p["e_coarse_lo"] + boosts["span"]
    p["e_up_lo"] = below + boosts["gap_up"]
    p["e_up_hi"] = p["e_up_lo"] + boosts["span_up"]
    p["r_out"] = 1.0 / line.slope
    balance = line.slope * pg_held + line.intercept
    p["v_dm"] = vin - pg_held + p["r_out"] * (balance + p["i_up"] * ramp(0.0, p["e_up_lo"], p["e_up_hi"], DETECTOR_CORNER))
    return {name: float(p[name]) for name in AMPLIFIER_NAMES}


def balance_gm(p, window, pg, vin, delta=1e-4):
    return (amplifier_current(delta, window, p, pg, vin) - amplifier_current(-delta, window, p, pg, vin)) / (2 * delta)


def fit_amplifier(vid, current_off, current_on, pg, pg_current, vin, pg_held, i_tail, i_window):
    vid = rising_scale("vid", vid)
    current_off = series("PG current, window off", current_off, len(vid))
    current_on = series("PG current, window on", current_on, len(vid))
    vin, pg_held = number("VIN", vin), number("held PG", pg_held)
    if not vid[0] < 0.0 < vid[-1]:
        raise BenchError("the FB sweep does not cross VREF")
    for label, current in (("off", current_off), ("on", current_on)):
        if not current[-1] > 0.0 > current[0]:
            raise BenchError(f"PG current with the window {label} does not rise from sourcing to sinking "
                             f"with vid, the sign convention is sinking positive")
    line = output_line(pg, pg_current)

    # pair from the balance slopes
    # A free fit of all thirteen parameters traded the tail for broad boosts
    # (i_tail at its bound, gm1 38% high at tt), so the pair is set by the
    # balance slopes and only the boosts are fitted.
    gm_off, intercept = balance_slope(vid, current_off)
    gm_on = balance_slope(vid, current_on)[0]
    v_lin, i_mod = pair_parameters(gm_off, gm_on, i_tail, i_window)
    fixed = {"i_tail": i_tail, "i_window": i_window, "v_lin": v_lin, "i_mod": i_mod}
    region = linear_region(vid, current_off, gm_off, intercept)

    # boosts on both curves at once, in uA, balance slopes held
    measured = np.concatenate([current_off, current_on]) * 1e6
    balance = np.array([gm_off, gm_on])
    parameters = lambda x: amplifier_parameters(unpack(BOOST_FIT, x), fixed, region, line, vin, pg_held)
    model = lambda x: np.concatenate([amplifier_current(vid, window, parameters(x), pg_held, vin)
                                      for window in (0.0, 1.0)]) * 1e6
    slopes = lambda x: np.array([balance_gm(parameters(x), window, pg_held, vin) for window in (0.0, 1.0)])
    misfit = lambda x: np.concatenate([model(x) - measured, BALANCE_WEIGHT * (slopes(x) / balance - 1.0)])
    x = least_squares_fit(misfit, BOOST_FIT, "amplifier")

    residual = model(x) - measured
    worst = int(np.argmax(np.abs(residual)))
    curves = CurveFit(parameters(x), float(np.sqrt(np.mean(residual ** 2))) * 1e-6,
                      float(abs(residual[worst])) * 1e-6, float(np.tile(vid, 2)[worst]),
                      float(np.max(np.abs(measured))) * 1e-6)
    if curves.worst > AMPLIFIER_WORST * curves.largest:
        raise BenchError(f"amplifier fit leaves {curves.worst * 1e6:.2f} uA at vid = {curves.worst_at * 1e3:.0f} mV, "
                         f"more than {AMPLIFIER_WORST:.0%} of {curves.largest * 1e6:.1f} uA")
    return AmplifierFit(curves, line, gm_off, gm_on, region)


def sink_parameters(fitted):
    return {"i_sink": fitted["i_sink"], "e_sink_lo": fitted["e_sink"],
            "e_sink_hi": fitted["e_sink"] + fitted["span"]}


def fit_sink(vid, current):
    vid = rising_scale("vid", vid)
    current = series("VOUT sink current", current, len(vid))
    if not vid[0] < 0.0 < vid[-1]:
        raise BenchError("the FB sweep does not cross VREF")
    if not current[0] > 0.0 or current[0] < 10.0 * np.max(np.abs(current[vid > 0.0])):
        raise BenchError("VOUT sink current does not grow as FB rises above VREF, "
                         "the sign convention is sinking positive")

    measured = current * 1e6
    parameters = lambda x: sink_parameters(unpack(SINK_FIT, x))
    model = lambda x: sink_current(vid, parameters(x)) * 1e6
    x = least_squares_fit(lambda x: model(x) - measured, SINK_FIT, "VOUT sink")

    residual = model(x) - measured
    worst = int(np.argmax(np.abs(residual)))
    fit = CurveFit(parameters(x), float(np.sqrt(np.mean(residual ** 2))) * 1e-6,
                   float(abs(residual[worst])) * 1e-6, float(vid[worst]), float(np.max(np.abs(measured))) * 1e-6)
    if fit.worst > SINK_WORST * fit.largest:
        raise BenchError(f"VOUT sink fit leaves {fit.worst * 1e6:.2f} uA at vid = {fit.worst_at * 1e3:.0f} mV, "
                         f"more than {SINK_WORST:.0%} of {fit.largest * 1e6:.1f} uA")
    return fit


def boost_time(time, current, edge_start, edge):
    time = rising_scale("time", time)
    current = series("PG current", current, len(time))
    edge_start, edge = number("edge start", edge_start), number("edge", edge)
    if not time[0] < edge_start < edge_start + edge < time[-1]:
        raise BenchError("the record does not hold the FB edge and time after it")
    initial = float(np.interp(edge_start, time, current))
    final = float(current[-1])
    if final - initial < 1e-9:
        raise BenchError(f"PG current moves from {initial * 1e6:.3g} to {final * 1e6:.3g} uA after the FB step, "
                         f"it must grow")
    crossed = crossing(time, current, initial + RISE * (final - initial), rising=True, after=edge_start)
    if crossed is None:
        raise BenchError("PG current never reaches 63% of its step")
    lag = crossed - edge_start - 0.5 * edge
    if lag <= 0.0:
        raise BenchError(f"PG current reaches 63% of its step {-lag * 1e9:.1f} ns ahead of mid-edge")
    return lag


def capacitance(imaginary_current, frequency, what):
    value = number(f"imaginary current of {what}", imaginary_current, positive=False) \
        / (2.0 * math.pi * number("frequency", frequency))
    if value <= 0.0:
        raise BenchError(f"{what} is {value * 1e15:.3g} fF, a capacitance must be positive")
    return value


# ---------------------------------------------------------------------------
# Pass stage
# ---------------------------------------------------------------------------
#   name      initial   low     high    scale
PASS_FIT = (
    ("i_spec",  1.0,     1e-3,   1e3,    1e-3),
    ("v_th",    0.9,     0.0,    2.0,    1.0),
    ("n_p",     1.3,     1.0,    3.0,    1.0),
    ("lambda",  0.1,     0.0,    5.0,    1.0),
    ("v_sat",   0.1,     0.005,  2.0,    1.0),
)


def pass_levels(vsg, current, targets):
    # source-gate voltage at each wanted current, interpolated in log current
    # Below a few nA the floor current of the Mz diode, taken from VOUT,
    # outweighs the pass device, so only currents above 1% of the least
    # target are used.
    vsg = rising_scale("VSG", vsg)
    current = series("pass current", current, len(vsg))
    usable = current > 0.01 * min(targets)
    if np.count_nonzero(usable) < 2 or np.any(np.diff(current[usable]) <= 0.0) or not usable[-1]:
        raise BenchError("pass current does not rise with VSG, the sign convention is VIN to VOUT positive")
    levels = []
    for target in targets:
        if not current[usable][0] < target < current[-1]:
            raise BenchError(f"the pass sweep does not reach {target * 1e3:g} mA")
        levels.append(float(np.interp(math.log(target), np.log(current[usable]), vsg[usable])))
    return levels


def measured_gm(vsg, current, targets):
    vsg = rising_scale("VSG", vsg)
    current = series("pass current", current, len(vsg))
    slope = np.gradient(current, vsg)
    return [float(np.interp(level, vsg, slope)) for level in pass_levels(vsg, current, targets)]


def fit_pass(vsg, vsd, current, ut, window=PASS_FIT_RANGE):
    vsg = series("VSG", vsg)
    vsd = series("VSD", vsd, len(vsg))
    current = series("pass current", current, len(vsg))
    ut = number("UT", ut)
    if np.any(vsd <= 0.0):
        raise BenchError("VSD must be positive, VOUT below VIN")
    if np.corrcoef(vsg, current)[0, 1] <= 0.0:
        raise BenchError("pass current does not rise with VSG, the sign convention is VIN to VOUT positive")
    inside = (current >= window[0]) & (current <= window[1])
    if np.count_nonzero(inside) < 2 * len(PASS_FIT):
        raise BenchError(f"only {np.count_nonzero(inside)} points lie from {window[0] * 1e6:g} uA "
                         f"to {window[1] * 1e3:g} mA")
    vsg, vsd, current = vsg[inside], vsd[inside], current[inside]

    # initial threshold from the 1 mA point of the widest VSD
    widest = vsd == vsd.max()
    order = np.argsort(current[widest])
    start = [row[1] for row in PASS_FIT]
    start[1] = float(np.interp(math.log(1e-3), np.log(current[widest][order]), vsg[widest][order]))
    table = tuple((row[0], value, *row[2:]) for row, value in zip(PASS_FIT, start))

    measured = np.log(current)
    model = lambda x: np.log(np.maximum(pass_current(vsg, vsd, unpack(table, x), ut), 1e-30))
    x = least_squares_fit(lambda x: model(x) - measured, table, "pass stage")

    residual = np.expm1(np.abs(model(x) - measured))
    worst = int(np.argmax(residual))
    fit = CurveFit(unpack(table, x), float(np.sqrt(np.mean(residual ** 2))), float(residual[worst]),
                   float(current[worst]), float(current.max()))
    if fit.worst > PASS_WORST:
        raise BenchError(f"pass fit is {fit.worst:.0%} off at {fit.worst_at * 1e3:.3g} mA, "
                         f"more than {PASS_WORST:.0%}")
    return fit


def pass_gm_check(vsg, vsd, current, p, ut, loads=GM_LOADS):
    # fitted gm_p at the fit's own VSG for each load, as the model has it
    measured = measured_gm(vsg, current, loads)
    vsd = number("VSD", vsd)
    fitted = [float(pass_gm(pass_vsg(load, vsd, p, ut), vsd, p, ut)) for load in loads]
    for load, gm_measured, gm_fit in zip(loads, measured, fitted):
        if gm_measured <= 0.0 or abs(gm_fit / gm_measured - 1.0) > GM_ERROR:
            raise BenchError(f"gm_p of the pass fit at {load * 1e3:g} mA is {gm_fit * 1e3:.4g} mS against "
                             f"{gm_measured * 1e3:.4g} mS from the sweep, more than {GM_ERROR:.0%} apart")
    return measured, fitted


def nulling_factor(rz, gm):
    rz = series("Rz", rz, minimum=1)
    gm = series("gm_p", gm, len(rz), minimum=1)
    if np.any(rz <= 0.0) or np.any(gm <= 0.0):
        raise BenchError("Rz and gm_p must be positive")
    products = rz * gm
    return float(np.exp(np.mean(np.log(products)))), products


def split_capacitance(total, bridge):
    total = series("PG capacitance", total, minimum=1)
    bridge = series("Miller capacitance", bridge, len(total), minimum=1)
    if np.any(bridge <= 0.0) or np.any(total <= bridge):
        raise BenchError("PG capacitance must exceed the Miller capacitance, and both be positive")
    return float(np.mean(total - bridge)), float(np.mean(bridge))


# ---------------------------------------------------------------------------
# Decks and records
# ---------------------------------------------------------------------------

def block_deck(env, name, levels=None):
    """Committed deck of one block, the corner's header and cells after its title."""
    path = BENCHES / f"block_{name}.sp"
    try:
        title, *body = path.read_text().splitlines()
    except (OSError, ValueError):
        raise BenchError(f"{path.name} is missing or empty") from None
    if not title.strip() or title.lstrip().startswith(("*", ".")):
        raise BenchError(f"{path.name} does not begin with its title line")

    # A level that the deck never names would be dropped without a word.
    levels = levels or {}
    text = "\n".join(body)
    if unused := [key for key in levels if not re.search(rf"\b{key}\b", text)]:
        raise BenchError(f"{path.name} does not use {', '.join(unused)}")
    given = [f".param {key} = {number(key, value):.6f}" for key, value in levels.items()]
    return "\n".join([title, f".include {env.header}", f".include {env.netlist}", *given, *body, ""])


def read_record(path, names):
    # wrdata with a single scale and vector names in the first line
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[1:] != list(names):
        raise BenchError(f"{path.name} holds {lines[0].split()[1:] if lines else 'nothing'}, "
                         f"not {', '.join(names)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]], ndmin=2)
    except ValueError:
        raise BenchError(f"{path.name} holds a line that is not numbers") from None
    if table.shape[0] < 3 or table.shape[1] != len(names) + 1:
        raise BenchError(f"{path.name} holds {table.shape[0]} rows of {table.shape[1]} columns")
    return table.T


def simulate(env, name, records=(), values=(), levels=None):
    for record in records:
        (env.folder / record).unlink(missing_ok=True)
    found = printed_values(run_ngspice(env.folder, f"block_{name}", block_deck(env, name, levels)))
    if missing := [value for value in values if value not in found]:
        raise BenchError(f"block_{name}.sp printed no {missing[0]} ({len(missing)} missing), see block_{name}.log")
    return found


def check(label, measured, fit, unit, scale):
    return f"{label}: measured {measured * scale:.4g} {unit}, fit {fit * scale:.4g} {unit} " \
           f"({percent(fit, measured):+.1f}%)"


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def measure_divider(env):
    found = simulate(env, "divider", values=("divider_vout", "divider_fb", "divider_current"))
    return divider_parameters(found["divider_vout"], found["divider_fb"], found["divider_current"])


def measure_bias(env, vin):
    record = "block_bias_window.txt"
    found = simulate(env, "bias", (record,), ("ibias_level", "ibias_current"))
    time, enable, nboost, nbias = read_record(env.folder / record, ("en_level", "nboost_level", "nbias_level"))
    return {"v_nbias": number("V(IBIAS)", found["ibias_level"]),
            "c_nbias": bias_charge(time, enable, nbias, vin, found["ibias_current"]),
            "t_window": window_time(time, enable, nboost, vin)}


def window_step(found):
    # The extra tail current is the step of the amplifier's supply current less
    # the step of what the held PG source gives it.
    extra = (found["supply_on"] - found["supply_off"]) + (found["balance_on"] - found["balance_off"])
    if extra <= 0.0:
        raise BenchError(f"the window adds {extra * 1e6:.3g} uA of tail current, it must add some")
    return extra


def measure_amplifier(env, vin):
    records = ("block_amplifier_fb.txt", "block_amplifier_pg.txt", "block_amplifier_boost.txt")
    found = simulate(env, "amplifier", records,
                     ("vref_held", "pg_held", "boost_start", "boost_edge", "boost_step", "c_ea_frequency",
                      "supply_off", "supply_on", "balance_off", "balance_on", "c_ea_current"))
    fb, current_off, current_on, sink = read_record(env.folder / records[0],
                                                   ("current_off", "current_on", "sink_current"))
    pg, pg_current = read_record(env.folder / records[1], ("current_off",))
    time, boost, detect = read_record(env.folder / records[2], ("current_off", "current_up"))
    start, edge, step_size = (number(name, found[name]) for name in ("boost_start", "boost_edge", "boost_step"))

    # FB rises through the sweep, vid falls
    vid = (number("VREF", found["vref_held"]) - fb)[::-1]
    current_off, current_on, sink = current_off[::-1], current_on[::-1], sink[::-1]
    pg_held = number("held PG", found["pg_held"])

    # The main tail (xm5) is a copy of the window tail (xm5w), so both take the window step.
    i_window = window_step(found)
    fit = fit_amplifier(vid, current_off, current_on, pg, pg_current, vin, pg_held, i_window, i_window)
    sink_fit = fit_sink(vid, sink)
    p = fit.curves.parameters
    parameters = dict(p)
    parameters.update(sink_fit.parameters)
    parameters["t_boost"] = boost_time(time, boost, start, edge)
    parameters["t_detect"] = boost_time(time, detect, start, edge)
    parameters["c_ea"] = capacitance(found["c_ea_current"], found["c_ea_frequency"], "c_ea")

    # measured against fitted
    model = lambda x, window=0.0: float(amplifier_current(x, window, p, pg_held, vin))
    slope = lambda window: (model(1e-4, window) - model(-1e-4, window)) / 2e-4
    at = lambda x, y: float(np.interp(x, vid, y))
    curves = fit.curves
    lines = [
        f"amplifier FB sweep: RMS residual {curves.rms * 1e6:.2f} uA, worst {curves.worst * 1e6:.2f} uA "
        f"at vid = {curves.worst_at * 1e3:.0f} mV (limit {AMPLIFIER_WORST * curves.largest * 1e6:.2f} uA)",
        f"window tail step from the supply currents: {i_window * 1e6:.3f} uA, taken for i_tail and i_window",
        f"linear region at balance: {-fit.linear_region[0] * 1e3:.0f} to {fit.linear_region[1] * 1e3:.0f} mV",
        check("gm1 at balance, window off", fit.gm_off, slope(0.0), "uS", 1e6),
        check("gm1 at balance, window on", fit.gm_on, slope(1.0), "uS", 1e6),
        check("I_pg at vid = 20 mV, window off", at(0.02, current_off), model(0.02), "uA", 1e6),
        check("I_pg at vid = 50 mV, window off", at(0.05, current_off), model(0.05), "uA", 1e6),
        check(f"I_pg at vid = {step_size * 1e3:.0f} mV, window off", at(step_size, current_off),
              model(step_size), "uA", 1e6),
        check(f"I_pg at vid = {step_size * 1e3:.0f} mV, window on", at(step_size, current_on),
              model(step_size, 1.0), "uA", 1e6),
        check(f"I_pg at vid = {vid[-1] * 1e3:.0f} mV, window off", current_off[-1], model(vid[-1]), "uA", 1e6),
        check("I_pg at vid = -20 mV, window off", at(-0.02, current_off), model(-0.02), "uA", 1e6),
        check(f"I_pg at vid = {vid[0] * 1e3:.0f} mV, window off", current_off[0], model(vid[0]), "uA", 1e6),
        f"PG sweep at balance: r_out {p['r_out'] / 1e6:.2f} MOhm, v_dm {p['v_dm']:.3f} V, "
        f"worst line residual {fit.line.worst * 1e9:.2f} nA",
        f"VOUT sink: RMS residual {sink_fit.rms * 1e6:.2f} uA, worst {sink_fit.worst * 1e6:.2f} uA "
        f"at vid = {sink_fit.worst_at * 1e3:.0f} mV (limit {SINK_WORST * sink_fit.largest * 1e6:.1f} uA)",
        check(f"VOUT sink at vid = {vid[0] * 1e3:.0f} mV", sink[0], sink_current(vid[0], sink_fit.parameters),
              "uA", 1e6),
    ]
    return parameters, lines


def pass_records(folder, vin):
    """VSG, VSD and current of every VOUT record of block_pass.sp, highest VOUT first."""
    sweeps = []
    for path in sorted(folder.glob("block_pass_*.txt")):
        pg, current, vout = read_record(path, ("pass_current", "vout_level"))
        if np.ptp(vout) > 1e-6 or not 0.0 < vout[0] < vin:
            raise BenchError(f"{path.name} holds VOUT from {vout.min():g} to {vout.max():g} V, "
                             f"not one level below VIN")
        sweeps.append(((vin - pg)[::-1], np.full(len(pg), vin - vout[0]), current[::-1]))
    if len(sweeps) < 2:
        raise BenchError(f"block_pass.sp wrote {len(sweeps)} VOUT records, at least 2 are needed")
    sweeps.sort(key=lambda sweep: sweep[1][0])
    if abs(vin - sweeps[0][1][0] - VOUT_TARGET) > 1e-3:
        raise BenchError(f"block_pass.sp holds no sweep at VOUT = {VOUT_TARGET:.2f} V")
    return sweeps


def measure_pass(env, vin, ut):
    for stale in env.folder.glob("block_pass_*.txt"):
        stale.unlink()
    simulate(env, "pass")
    sweeps = pass_records(env.folder, vin)
    vsg, vsd, current = (np.concatenate(columns) for columns in zip(*sweeps))
    fit = fit_pass(vsg, vsd, current, ut)
    p = fit.parameters

    # gm_p at the loads, VOUT at its target
    held_vsg, held_vsd, held_current = sweeps[0]
    levels = pass_levels(held_vsg, held_current, GM_LOADS)
    measured, fitted = pass_gm_check(held_vsg, held_vsd[0], held_current, p, ut)
    lines = [f"pass sweep, {PASS_FIT_RANGE[0] * 1e6:g} uA to {PASS_FIT_RANGE[1] * 1e3:g} mA: RMS error "
             f"{fit.rms:.1%}, worst {fit.worst:.1%} at {fit.worst_at * 1e3:.3g} mA (limit {PASS_WORST:.0%})"]
    lines += [check(f"gm_p at {load * 1e3:g} mA", gm_measured, gm_fit, "mS", 1e3)
              for load, gm_measured, gm_fit in zip(GM_LOADS, measured, fitted)]

    # capacitances and Rz at the held PG levels
    names = [f"{name}_{k}" for k in range(len(GM_LOADS)) for name in ("current", "pg", "bridge", "rz")]
    found = simulate(env, "pass_ac", values=["cap_frequency", *names, "rz_off"],
                     levels={f"pg_level_{k}": vin - level for k, level in enumerate(levels)})
    for k, load in enumerate(GM_LOADS):
        if abs(found[f"current_{k}"] / load - 1.0) > LEVEL_ERROR:
            raise BenchError(f"held PG gives {found[f'current_{k}'] * 1e3:.4g} mA, not {load * 1e3:g} mA")
    picked = [GM_LOADS.index(load) for load in CAP_LOADS]
    frequency = found["cap_frequency"]
    total = [capacitance(found[f"pg_{k}"], frequency, "PG capacitance") for k in picked]
    bridge = [capacitance(found[f"bridge_{k}"], frequency, "Miller capacitance") for k in picked]
    c_pg, c_cc = split_capacitance(total, bridge)
    rz = [number("Rz", found[f"rz_{k}"]) for k in range(len(GM_LOADS))]
    k_rz, products = nulling_factor(rz, fitted)

    lines += [f"PG capacitance at {load * 1e3:g} mA: c_pg {(whole - miller) * 1e12:.3f} pF "
              f"({percent(whole - miller, c_pg):+.1f}% from the mean), c_cc {miller * 1e12:.2f} pF"
              for load, whole, miller in zip(CAP_LOADS, total, bridge)]
    for load, resistance, product in zip(GM_LOADS, rz, products):
        lines.append(f"Rz gm_p at {load * 1e3:g} mA: Rz {resistance:.1f} Ohm, product {product:.3f}, "
                     f"k_rz {k_rz:.3f} ({percent(k_rz, product):+.1f}%)")
    rz_off = number("Rz with the pass device off", found["rz_off"])
    lines.append(f"Rz with the pass device off: {rz_off / 1e3:.1f} kOhm")
    parameters = dict(p)
    parameters.update(c_pg=c_pg, c_cc=c_cc, k_rz=k_rz, g_plate_off=1.0 / rz_off)
    return parameters, lines


def measure_enable(env, vin):
    record = "block_enable_enb.txt"
    found = simulate(env, "enable", (record,),
                     ("clamp_drop", "clamp_current", "discharge_level", "discharge_current"))
    time, eni, enb = read_record(env.folder / record, ("eni_level", "enb_level"))
    parameters = enable_parameters(found["discharge_level"], found["discharge_current"], found["clamp_drop"],
                                   found["clamp_current"])
    parameters["t_enb"] = enb_delay(time, eni, enb, vin)
    return parameters


def measure(env, vdd, temp_c):
    vin, ut = number("vdd", vdd), thermal_voltage(number("temperature", temp_c, positive=False))
    parameters = measure_divider(env)
    parameters.update(measure_bias(env, vin))
    amplifier, amplifier_lines = measure_amplifier(env, vin)
    parameters.update(amplifier)
    passes, pass_lines = measure_pass(env, vin, ut)
    parameters.update(passes)
    parameters.update(measure_enable(env, vin))
    parameters = {name: float(parameters[name]) for name in PARAMETER_NAMES}
    return parameters, amplifier_lines + pass_lines
