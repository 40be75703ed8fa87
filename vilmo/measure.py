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
TARGET_WINDOW  = 0.10    # final VOUT against --target


class MeasurementError(Exception):
    pass


class LoopFigures(NamedTuple):
    pm_deg: float
    ugf_hz: float
    dc_gain_db: float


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

    return LoopFigures(pm_deg, ugf_hz, 20 * log_magnitude[0])


# ---------------------------------------------------------------------------
# Wake-up
# ---------------------------------------------------------------------------

def enable_time(time, vin, ven):
    """First instant at which EN rises through VIN/2."""
    time, arrays = _as_arrays("time", time, False, vin=vin, ven=ven)
    above = arrays["ven"] - arrays["vin"] / 2
    rises = np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0))
    if not rises.size:
        raise MeasurementError("EN never rises through VIN/2")
    i = rises[0]
    return _crossing(time[i], time[i + 1], above[i], above[i + 1], 0.0)


def wake_time(time, vin, ven, vout, target):
    """Time from EN rising to VOUT staying within 1% of its final value, in s."""
    time, arrays = _as_arrays("time", time, False, vin=vin, ven=ven, vout=vout)
    vout = arrays["vout"]
    if not target > 0:
        raise MeasurementError(f"target {target} V is not positive")
    t_en = enable_time(time, arrays["vin"], arrays["ven"])

    final = vout[-1]
    if abs(final - target) > TARGET_WINDOW * target:
        raise MeasurementError(f"final VOUT {final:.4g} V is more than 10% from {target:g} V")
    band = WAKE_BAND * final

    # deviation from EN on
    after = np.flatnonzero(time > t_en)
    times = np.concatenate(([t_en], time[after]))
    deviation = np.concatenate(([np.interp(t_en, time, vout)], vout[after])) - final

    # A VOUT that never leaves the band after EN is settled from the EN edge on.
    outside = np.flatnonzero(np.abs(deviation) > band)
    if not outside.size:
        return 0.0

    k = outside[-1]
    edge = math.copysign(band, deviation[k])
    settled = _crossing(times[k], times[k + 1], deviation[k], deviation[k + 1], edge)
    return settled - t_en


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
    if argument:
        return Path(argument)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError(f"no file given and SIGNOFF_DIR is not set, cannot find {default_name}")
    return Path(folder) / default_name


def _loop(arguments):
    columns = read_columns(_record(arguments.file, "loop.txt"), ["frequency", "tre", "tim"])
    figures = loop_margin(columns["frequency"], columns["tre"] + 1j * columns["tim"])
    return [("pm_deg", figures.pm_deg), ("ugf_hz", figures.ugf_hz), ("dc_gain_db", figures.dc_gain_db)]


def _wake(arguments):
    columns = read_columns(_record(arguments.file, "wake.txt"), ["time", "vin", "ven", "vout"])
    seconds = wake_time(columns["time"], columns["vin"], columns["ven"], columns["vout"], arguments.target)
    return [("wake_us", seconds * 1e6)]


def _step(arguments):
    columns = read_columns(_record(arguments.file, "step.txt"), ["time", "vout", "iload"])
    figures = step_excursions(columns["time"], columns["vout"], columns["iload"])
    return [("undershoot_mv", figures.undershoot * 1e3), ("overshoot_mv", figures.overshoot * 1e3)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vilmo.measure",
                                     description="Figures from the records that the benches write.")
    benches = parser.add_subparsers(dest="bench", required=True)

    loop = benches.add_parser("loop", help="phase margin, unity-gain frequency and DC gain")
    loop.add_argument("file", nargs="?", help="default $SIGNOFF_DIR/loop.txt")
    loop.set_defaults(run=_loop)

    wake = benches.add_parser("wake", help="time from EN to VOUT within 1%%")
    wake.add_argument("--target", type=float, required=True, help="nominal VOUT in V")
    wake.add_argument("file", nargs="?", help="default $SIGNOFF_DIR/wake.txt")
    wake.set_defaults(run=_wake)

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
