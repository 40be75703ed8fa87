# ---------------------------------------------------------------------------
# measure.py   loop, wake-up and load-step figures from bench records
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

EDGE_FRACTION  = 0.02    # of the full iload range
WAKE_BAND      = 0.01    # of the final VOUT
HOLD_BAND      = 0.0025  # final VOUT must hold within this over the hold window
HOLD_TIME      = 1e-6    # s, at the end of a record or of a load-step window
TARGET_WINDOW  = 0.10    # final VOUT against --target
RAMP_START     = 1.70    # V, VIN from which a supply ramp is timed


class MeasurementError(Exception):
    pass


class LoopFigures(NamedTuple):
    pm_deg: float
    ugf_hz: float
    dc_gain_db: float
    gm_db: float


class Edge(NamedTuple):
    start: float
    rising: bool


class EdgeExcursion(NamedTuple):
    start: float
    rising: bool
    v_pre: float
    excursion: float


class StepFigures(NamedTuple):
    undershoot: float
    overshoot: float


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_columns(path, names):
    """Columns of an ngspice wrdata file (wr_vecnames, wr_singlescale) by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    # header
    header = lines[0][1]
    if all(_is_number(token) for token in header):
        raise MeasurementError(f"{path}: first line holds numbers, not column names (wr_vecnames unset)")
    duplicates = sorted({token for token in header if header.count(token) > 1})
    if duplicates:
        raise MeasurementError(f"{path}: column {', '.join(duplicates)} appears twice")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: missing column {', '.join(missing)} (header holds {' '.join(header)})")

    # samples
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasurementError(f"{path}: line {number} has {len(fields)} fields against {len(header)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}: line {number} holds a field that is not a number") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")

    data = np.array(rows)
    columns = {}
    for name in names:
        column = data[:, header.index(name)]
        bad = np.flatnonzero(~np.isfinite(column))
        if bad.size:
            raise MeasurementError(f"{path}: column {name} is not finite at sample {bad[0] + 1}")
        columns[name] = column
    return columns


def _as_arrays(scale_name, scale, strict, **signals):
    scale = np.asarray(scale, dtype=float)
    if scale.ndim != 1 or scale.size < 2:
        raise MeasurementError(f"{scale_name} needs at least two samples")
    arrays = {}
    for name, values in signals.items():
        values = np.asarray(values)
        if not np.iscomplexobj(values):
            values = values.astype(float)
        if values.shape != scale.shape:
            raise MeasurementError(f"{name} has {values.size} samples against {scale.size} of {scale_name}")
        arrays[name] = values
    for name, values in [(scale_name, scale), *arrays.items()]:
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{name} holds NaN or infinite values")
    steps = np.diff(scale)
    if np.any(steps < 0) or (strict and np.any(steps == 0)):
        raise MeasurementError(f"{scale_name} is not increasing")
    return scale, arrays


def _crossing(x0, x1, y0, y1, level):
    return x0 + (level - y0) / (y1 - y0) * (x1 - x0)


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def loop_margin(frequency, loop_gain):
    """Phase margin, unity-gain frequency and DC gain of a return ratio T(f)."""
    frequency, arrays = _as_arrays("frequency", frequency, True, loop_gain=np.asarray(loop_gain, dtype=complex))
    gain = arrays["loop_gain"]
    if frequency[0] <= 0:
        raise MeasurementError("frequency must be positive")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasurementError(f"loop gain is zero at {frequency[magnitude == 0][0]:g} Hz")

    if magnitude[0] <= 1:
        raise MeasurementError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:g} Hz, not above 1")
    # A reversed injection flips T, and 180 + arg(T) then reads near 360
    # degrees, which would pass. Refuse a return ratio that is not positive.
    if gain[0].real <= 0:
        raise MeasurementError(f"T is not positive at {frequency[0]:g} Hz, check the sign of the injection")
    if magnitude[-1] >= 1:
        raise MeasurementError(f"|T| is {magnitude[-1]:.3g} at {frequency[-1]:g} Hz, the sweep ends above unity")

    log_frequency = np.log10(frequency)
    log_magnitude = np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # falling unity crossings
    crossings = np.flatnonzero((log_magnitude[:-1] >= 0) & (log_magnitude[1:] < 0))
    margins = []
    for i in crossings:
        fraction = log_magnitude[i] / (log_magnitude[i] - log_magnitude[i + 1])
        ugf = 10 ** (log_frequency[i] + fraction * (log_frequency[i + 1] - log_frequency[i]))
        margin = 180 + phase[i] + fraction * (phase[i + 1] - phase[i])
        margins.append((margin, ugf))
    pm_deg, ugf_hz = min(margins, key=lambda pair: pair[0])

    # gain margin, worst over the phase crossings of -180 deg. A sweep whose
    # phase never gets there bounds the margin from below by its last gain.
    lag = 180 + phase
    turns = np.flatnonzero(np.sign(lag[:-1]) != np.sign(lag[1:]))
    gains = [log_magnitude[i] + lag[i] / (lag[i] - lag[i + 1]) * (log_magnitude[i + 1] - log_magnitude[i])
             for i in turns]
    gm_db = -20 * max(gains) if gains else -20 * log_magnitude[-1]

    return LoopFigures(pm_deg, ugf_hz, 20 * log_magnitude[0], gm_db)


# ---------------------------------------------------------------------------
# Wake-up
# ---------------------------------------------------------------------------

def enable_time(time, vin, ven, edge="first"):
    """Instant at which EN rises through VIN/2, at its first or last rising edge."""
    time, arrays = _as_arrays("time", time, False, vin=vin, ven=ven)
    above = arrays["ven"] - arrays["vin"] / 2
    rises = np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0))
    if not rises.size:
        raise MeasurementError("EN never rises through VIN/2")
    i = rises[0] if edge == "first" else rises[-1]
    return _crossing(time[i], time[i + 1], above[i], above[i + 1], 0.0)


def held_value(time, vout, end, hold=HOLD_TIME):
    """Mean VOUT over the hold window that ends at end, which it must not leave."""
    inside = (time >= end - hold) & (time <= end)
    if np.count_nonzero(inside) < 2 or time[0] > end - hold:
        raise MeasurementError(f"the record holds no {hold * 1e6:g} us window before {end * 1e6:g} us")
    final = vout[inside].mean()
    spread = np.abs(vout[inside] - final).max()
    if spread > HOLD_BAND * abs(final):
        raise MeasurementError(f"VOUT does not settle: it moves {spread * 1e3:.3g} mV in the last "
                               f"{hold * 1e6:g} us before {end * 1e6:g} us")
    return final


def settling_time(time, vout, start, end, final, band=WAKE_BAND):
    """Time from start until VOUT stays within band of final up to end, in s."""
    after = np.flatnonzero((time > start) & (time <= end))
    times = np.concatenate(([start], time[after]))
    deviation = np.concatenate(([np.interp(start, time, vout)], vout[after])) - final
    limit = band * final

    # A VOUT that never leaves the band is settled from the start on.
    outside = np.flatnonzero(np.abs(deviation) > limit)
    if not outside.size:
        return 0.0
    k = outside[-1]
    if k + 1 >= times.size:
        raise MeasurementError(f"VOUT is outside the band at {end * 1e6:g} us")
    edge = math.copysign(limit, deviation[k])
    return _crossing(times[k], times[k + 1], deviation[k], deviation[k + 1], edge) - start


def wake_time(time, vin, ven, vout, target, edge="first"):
    """Time from EN rising to VOUT staying within 1% of its final value, in s."""
    time, arrays = _as_arrays("time", time, False, vin=vin, ven=ven, vout=vout)
    vout = arrays["vout"]
    if not target > 0:
        raise MeasurementError(f"target {target} V is not positive")
    t_en = enable_time(time, arrays["vin"], arrays["ven"], edge)

    final = held_value(time, vout, time[-1])
    if abs(final - target) > TARGET_WINDOW * target:
        raise MeasurementError(f"final VOUT {final:.4g} V is more than 10% from {target:g} V")
    return settling_time(time, vout, t_en, time[-1], final)


def overshoot_pct(time, vout, final, start):
    """Largest excursion of VOUT above final after start, in percent, 0 if none."""
    after = vout[time >= start]
    return max(0.0, 100 * (after.max() - final) / final)


# ---------------------------------------------------------------------------
# Supply ramp
# ---------------------------------------------------------------------------

def ramp_figures(time, vin, vout, target):
    """Time from VIN reaching 1.70 V to VOUT within 1%, and the peak VOUT error."""
    time, arrays = _as_arrays("time", time, False, vin=vin, vout=vout)
    vin, vout = arrays["vin"], arrays["vout"]
    reached = np.flatnonzero(vin >= RAMP_START - 1e-6)
    if not reached.size:
        raise MeasurementError(f"VIN never reaches {RAMP_START:g} V")
    i = reached[0]
    t_start = time[0] if i == 0 else _crossing(time[i - 1], time[i], vin[i - 1], vin[i], RAMP_START - 1e-6)

    final = held_value(time, vout, time[-1])
    if abs(final - target) > TARGET_WINDOW * target:
        raise MeasurementError(f"final VOUT {final:.4g} V is more than 10% from {target:g} V")
    settled = settling_time(time, vout, time[0], time[-1], final) + time[0]
    return max(0.0, settled - t_start), overshoot_pct(time, vout, final, time[0])


# ---------------------------------------------------------------------------
# Load steps
# ---------------------------------------------------------------------------

def load_edges(time, iload):
    """Starts and directions of the load edges in an iload record."""
    time, arrays = _as_arrays("time", time, False, iload=iload)
    iload = arrays["iload"]
    span = iload.max() - iload.min()
    if span <= 0:
        raise MeasurementError("iload is constant")
    threshold = EDGE_FRACTION * span
    # A negative record carries the sign of a source current, which would
    # swap rising and falling edges. Refuse it instead of guessing.
    if iload.min() < -threshold:
        raise MeasurementError("iload goes negative, write the current drawn from VOUT")

    edges = []
    level = iload[0]
    i = 1
    while i < iload.size:
        if abs(iload[i] - level) <= threshold:
            i += 1
            continue

        direction = 1.0 if iload[i] > level else -1.0
        start = _crossing(time[i - 1], time[i], iload[i - 1], iload[i], level + direction * threshold)
        edges.append(Edge(start, direction > 0))

        # ramp end
        j = i
        while j + 1 < iload.size and (direction * (iload[j + 1] - iload[j]) > 0 or time[j + 1] == time[j]):
            j += 1
        level = iload[j]
        i = j + 1
    return edges


def edge_excursions(time, vout, iload):
    """VOUT excursion after each load edge, in V, up to the next edge."""
    time, arrays = _as_arrays("time", time, False, vout=vout, iload=iload)
    vout = arrays["vout"]
    edges = load_edges(time, arrays["iload"])

    # window to the next edge
    results = []
    for number, edge in enumerate(edges):
        end = edges[number + 1].start if number + 1 < len(edges) else time[-1]
        inside = vout[(time > edge.start) & (time < end)]
        v_pre, v_end = np.interp([edge.start, end], time, vout)
        window = np.concatenate(([v_pre, v_end], inside))
        excursion = v_pre - window.min() if edge.rising else window.max() - v_pre
        results.append(EdgeExcursion(edge.start, edge.rising, v_pre, excursion))
    return results


def step_settling(time, vout, iload):
    """Worst time to within 1% of the final value after a load edge, in s."""
    time, arrays = _as_arrays("time", time, False, vout=vout, iload=iload)
    vout = arrays["vout"]
    edges = load_edges(time, arrays["iload"])
    worst = 0.0
    for number, edge in enumerate(edges):
        end = edges[number + 1].start if number + 1 < len(edges) else time[-1]
        final = held_value(time, vout, end)
        worst = max(worst, settling_time(time, vout, edge.start, end, final))
    return worst


def step_excursions(time, vout, iload):
    """Worst undershoot on rising and overshoot on falling load edges, in V."""
    results = edge_excursions(time, vout, iload)
    undershoots = [result.excursion for result in results if result.rising]
    overshoots = [result.excursion for result in results if not result.rising]
    if not undershoots:
        raise MeasurementError("the record has no rising load edge")
    if not overshoots:
        raise MeasurementError("the record has no falling load edge")
    return StepFigures(max(undershoots), max(overshoots))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _record(argument, default_name):
    folder = os.environ.get("SIGNOFF_DIR")
    if argument:
        # a bare name is a record of the run folder
        path = Path(argument)
        return Path(folder) / path if folder and not path.is_absolute() and path.parent == Path(".") else path
    if not folder:
        raise MeasurementError(f"no file given and SIGNOFF_DIR is not set, cannot find {default_name}")
    return Path(folder) / default_name


def _loop(arguments):
    columns = read_columns(_record(arguments.file, "loop.txt"), ["frequency", "tre", "tim"])
    figures = loop_margin(columns["frequency"], columns["tre"] + 1j * columns["tim"])
    return [("pm_deg", figures.pm_deg), ("ugf_hz", figures.ugf_hz), ("dc_gain_db", figures.dc_gain_db),
            ("gm_db", figures.gm_db)]


def _wake(arguments):
    columns = read_columns(_record(arguments.file, "wake.txt"), ["time", "vin", "ven", "vout"])
    time, vout = columns["time"], columns["vout"]
    seconds = wake_time(time, columns["vin"], columns["ven"], vout, arguments.target, arguments.edge)
    start = enable_time(time, columns["vin"], columns["ven"], arguments.edge)
    final = held_value(time, vout, time[-1])
    return [("wake_us", seconds * 1e6), ("overshoot_pct", overshoot_pct(time, vout, final, start))]


def _settle(arguments):
    columns = read_columns(_record(arguments.file, "settle.txt"), ["time", "vout"])
    time, vout = columns["time"], columns["vout"]
    final = held_value(time, vout, time[-1])
    if abs(final - arguments.target) > TARGET_WINDOW * arguments.target:
        raise MeasurementError(f"final VOUT {final:.4g} V is more than 10% from {arguments.target:g} V")
    return [("settle_us", settling_time(time, vout, time[0], time[-1], final) * 1e6)]


def _ramp(arguments):
    columns = read_columns(_record(arguments.file, "ramp.txt"), ["time", "vin", "vout"])
    seconds, peak = ramp_figures(columns["time"], columns["vin"], columns["vout"], arguments.target)
    return [("ramp_us", seconds * 1e6), ("peak_error_pct", peak)]


def _step(arguments):
    columns = read_columns(_record(arguments.file, "step.txt"), ["time", "vout", "iload"])
    figures = step_excursions(columns["time"], columns["vout"], columns["iload"])
    settle = step_settling(columns["time"], columns["vout"], columns["iload"])
    return [("undershoot_mv", figures.undershoot * 1e3), ("overshoot_mv", figures.overshoot * 1e3),
            ("settle_us", settle * 1e6)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vilmo.measure",
                                     description="Figures from the records that the benches write.")
    benches = parser.add_subparsers(dest="bench", required=True)

    loop = benches.add_parser("loop", help="phase margin, unity-gain frequency and DC gain")
    loop.add_argument("file", nargs="?", help="default $SIGNOFF_DIR/loop.txt")
    loop.set_defaults(run=_loop)

    wake = benches.add_parser("wake", help="time from EN to VOUT within 1%%")
    wake.add_argument("--target", type=float, required=True, help="nominal VOUT in V")
    wake.add_argument("--edge", choices=["first", "last"], default="first", help="EN edge timed from")
    wake.add_argument("file", nargs="?", help="default $SIGNOFF_DIR/wake.txt")
    wake.set_defaults(run=_wake)

    settle = benches.add_parser("settle", help="time from the start of the record to VOUT within 1%%")
    settle.add_argument("--target", type=float, required=True, help="nominal VOUT in V")
    settle.add_argument("file", nargs="?", help="default $SIGNOFF_DIR/settle.txt")
    settle.set_defaults(run=_settle)

    ramp = benches.add_parser("ramp", help="supply ramp with EN high")
    ramp.add_argument("--target", type=float, required=True, help="nominal VOUT in V")
    ramp.add_argument("file", nargs="?", help="default $SIGNOFF_DIR/ramp.txt")
    ramp.set_defaults(run=_ramp)

    step = benches.add_parser("step", help="worst undershoot and overshoot")
    step.add_argument("file", nargs="?", help="default $SIGNOFF_DIR/step.txt")
    step.set_defaults(run=_step)

    arguments = parser.parse_args(argv)
    try:
        figures = arguments.run(arguments)
    except MeasurementError as error:
        print(f"vilmo.measure {arguments.bench}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
