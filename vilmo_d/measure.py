# ---------------------------------------------------------------------------
# measure.py   VILMO-D wake-up, ramp and supply-rejection figures
# ---------------------------------------------------------------------------
import argparse
import math
import sys

import numpy as np

from vilmo.measure import (MeasurementError, TARGET_WINDOW, WAKE_BAND, _as_arrays, _crossing, _record,
                           enable_time, read_columns, settling_time)

SETTLED_WINDOW = 2e-6    # s, the mean of a limit-cycling VOUT is taken over this window
RAMP_START     = 1.70    # V, VIN from which a supply ramp is timed
PSRR_CEILING   = 120.0   # dB, reported when VOUT does not move at all
PSRR_START     = 0.25    # of the VIN step, where the step counts as started
PSRR_SETTLED   = 0.01    # of the VIN step, VIN's distance from its end value once settled


# ---------------------------------------------------------------------------
# Settled value
# ---------------------------------------------------------------------------

def period_mean(time, vout, start, stop):
    """Mean of VOUT over whole limit-cycle periods inside [start, stop].

    The periods run from the first to the last upward crossing of the window's
    own mean. A VOUT with fewer than two such crossings is averaged over the
    whole window.
    """
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 2:
        raise MeasurementError(f"the record holds no samples between {start * 1e6:g} and {stop * 1e6:g} us")
    t, v = time[inside], vout[inside]
    level = np.trapezoid(v, t) / (t[-1] - t[0])
    ups = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    if ups.size < 2:
        return level
    first = _crossing(t[ups[0]], t[ups[0] + 1], v[ups[0]], v[ups[0] + 1], level)
    last = _crossing(t[ups[-1]], t[ups[-1] + 1], v[ups[-1]], v[ups[-1] + 1], level)
    if not last > first:
        return level
    grid = np.concatenate(([first], t[(t > first) & (t < last)], [last]))
    return np.trapezoid(np.interp(grid, t, v), grid) / (last - first)


def settled_mean(time, vout, target, window=SETTLED_WINDOW):
    """Mean VOUT over the last window of the record, which must lie near target."""
    if time[-1] - time[0] < window:
        raise MeasurementError(f"the record is shorter than the {window * 1e6:g} us window")
    final = period_mean(time, vout, time[-1] - window, time[-1])
    if abs(final - target) > TARGET_WINDOW * target:
        raise MeasurementError(f"settled VOUT {final:.4g} V is more than 10% from {target:g} V")
    return final


# ---------------------------------------------------------------------------
# Wake-up and supply ramp
# ---------------------------------------------------------------------------

def wake_time(time, vin, ven, vout, target, edge="first"):
    """Time from EN rising to VOUT staying within 1% of its settled mean, in s."""
    time, arrays = _as_arrays("time", time, False, vin=vin, ven=ven, vout=vout)
    if not target > 0:
        raise MeasurementError(f"target {target} V is not positive")
    start = enable_time(time, arrays["vin"], arrays["ven"], edge)
    final = settled_mean(time, arrays["vout"], target)
    return settling_time(time, arrays["vout"], start, time[-1], final, WAKE_BAND)


def ramp_figures(time, vin, vout, target):
    """Time from VIN at 1.70 V to VOUT within 1% of its settled mean, and the peak error in percent."""
    time, arrays = _as_arrays("time", time, False, vin=vin, vout=vout)
    vin, vout = arrays["vin"], arrays["vout"]
    reached = np.flatnonzero(vin >= RAMP_START - 1e-6)
    if not reached.size:
        raise MeasurementError(f"VIN never reaches {RAMP_START:g} V")
    i = reached[0]
    start = time[0] if i == 0 else _crossing(time[i - 1], time[i], vin[i - 1], vin[i], RAMP_START - 1e-6)
    final = settled_mean(time, vout, target)
    seconds = settling_time(time, vout, start, time[-1], final, WAKE_BAND)
    peak = max(0.0, 100 * (vout.max() - final) / final)
    return seconds, peak


# ---------------------------------------------------------------------------
# Supply rejection
# ---------------------------------------------------------------------------

def psrr_db(time, vin, vout, window=SETTLED_WINDOW):
    """Quasi-static rejection of a VIN step, from VOUT's means over whole limit-cycle periods.

    The window before ends where VIN has moved a quarter of its step. The
    window after is the last of the record and must start after VIN settles.
    """
    time, arrays = _as_arrays("time", time, False, vin=vin, vout=vout)
    vin, vout = arrays["vin"], arrays["vout"]
    before_vin, after_vin = vin[0], vin[-1]
    step = after_vin - before_vin
    if abs(step) < 1e-3:
        raise MeasurementError(f"VIN moves only {step * 1e3:.3g} mV")
    moved = np.flatnonzero(np.abs(vin - before_vin) > PSRR_START * abs(step))
    settled = np.flatnonzero(np.abs(vin - after_vin) > PSRR_SETTLED * abs(step))
    start, end = time[moved[0]], time[settled[-1]]
    if start - window < time[0]:
        raise MeasurementError(f"the record holds no {window * 1e6:g} us before the VIN step")
    if time[-1] - window < end:
        raise MeasurementError(f"the record holds no {window * 1e6:g} us after the VIN step")
    before = period_mean(time, vout, start - window, start)
    after = period_mean(time, vout, time[-1] - window, time[-1])
    change = abs(after - before)
    if change < abs(step) * 10 ** (-PSRR_CEILING / 20):
        return PSRR_CEILING, before, after
    return 20 * math.log10(abs(step) / change), before, after


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _wake(arguments):
    columns = read_columns(_record(arguments.file, "wake.txt"), ["time", "vin", "ven", "vout"])
    seconds = wake_time(columns["time"], columns["vin"], columns["ven"], columns["vout"], arguments.target,
                        arguments.edge)
    return [("wake_us", seconds * 1e6)]


def _ramp(arguments):
    columns = read_columns(_record(arguments.file, "ramp.txt"), ["time", "vin", "vout"])
    seconds, peak = ramp_figures(columns["time"], columns["vin"], columns["vout"], arguments.target)
    return [("ramp_us", seconds * 1e6), ("peak_error_pct", peak)]


def _psrr(arguments):
    columns = read_columns(_record(arguments.file, "psrr.txt"), ["time", "vin", "vout"])
    rejection, before, after = psrr_db(columns["time"], columns["vin"], columns["vout"])
    return [("psrr_db", rejection), ("vout_change_mv", (after - before) * 1e3)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vilmo_d.measure",
                                     description="VILMO-D figures from the records that the benches write.")
    benches = parser.add_subparsers(dest="bench", required=True)

    wake = benches.add_parser("wake", help="time from EN to VOUT within 1%% of its settled mean")
    wake.add_argument("--target", type=float, required=True, help="nominal VOUT in V")
    wake.add_argument("--edge", choices=["first", "last"], default="first", help="EN edge timed from")
    wake.add_argument("file", nargs="?", help="default $SIGNOFF_DIR/wake.txt")
    wake.set_defaults(run=_wake)

    ramp = benches.add_parser("ramp", help="supply ramp with EN high")
    ramp.add_argument("--target", type=float, required=True, help="nominal VOUT in V")
    ramp.add_argument("file", nargs="?", help="default $SIGNOFF_DIR/ramp.txt")
    ramp.set_defaults(run=_ramp)

    psrr = benches.add_parser("psrr", help="quasi-static rejection of a VIN step")
    psrr.add_argument("file", nargs="?", help="default $SIGNOFF_DIR/psrr.txt")
    psrr.set_defaults(run=_psrr)

    arguments = parser.parse_args(argv)
    try:
        figures = arguments.run(arguments)
    except MeasurementError as error:
        print(f"vilmo_d.measure {arguments.bench}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
