# ---------------------------------------------------------------------------
# test_measure.py   known-answer tests of the bench measurements
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vilmo.measure import (MeasurementError, enable_time, load_edges, loop_margin, ramp_figures, read_columns,
                           step_excursions, step_settling, wake_time)

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def write_record(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "".join(f"{value: .8e} " for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "vilmo.measure", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def decade_sweep(start=1.0, stop=1e8, per_decade=20):
    count = round(per_decade * math.log10(stop / start)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def two_pole(frequency, gain, f1, f2):
    return gain / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))


def two_pole_answer(gain, f1, f2):
    # |T| = 1 is a quadratic in f^2
    a = 1 / (f1 ** 2 * f2 ** 2)
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - gain ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(ugf / f1) + math.atan(ugf / f2))
    return margin, ugf


@pytest.mark.parametrize("f2, nominal", [(100e3, 52), (400e3, 76)])
def test_two_pole_margin(f2, nominal):
    frequency = decade_sweep()
    margin, ugf = two_pole_answer(1000, 100, f2)
    assert margin == pytest.approx(nominal, abs=0.5)

    figures = loop_margin(frequency, two_pole(frequency, 1000, 100, f2))
    assert figures.pm_deg == pytest.approx(margin, abs=0.02)
    assert figures.ugf_hz == pytest.approx(ugf, rel=1e-3)
    assert figures.dc_gain_db == pytest.approx(20 * math.log10(abs(two_pole(1.0, 1000, 100, f2))), abs=1e-9)


def test_two_pole_record_from_ngspice():
    columns = read_columns(CASES / "measure_two_pole_loop.txt", ["frequency", "tre", "tim"])
    margin, ugf = two_pole_answer(1000, 100, 100e3)

    figures = loop_margin(columns["frequency"], columns["tre"] + 1j * columns["tim"])
    assert figures.pm_deg == pytest.approx(margin, abs=0.02)
    assert figures.ugf_hz == pytest.approx(ugf, rel=1e-3)
    assert figures.dc_gain_db == pytest.approx(60.0, abs=1e-3)


def test_phase_unwrapped_past_180():
    frequency = decade_sweep()
    gain = 1000 / (1 + 1j * frequency / 1e3) ** 3
    ugf = 1e3 * math.sqrt(1000 ** (2 / 3) - 1)
    margin = 180 - 3 * math.degrees(math.atan(ugf / 1e3))
    assert margin < -70

    figures = loop_margin(frequency, gain)
    assert figures.pm_deg == pytest.approx(margin, abs=0.05)
    assert figures.ugf_hz == pytest.approx(ugf, rel=1e-3)


def piecewise_loop(phase_knots):
    # |T| in dB and the phase are both straight over log f between knots that
    # fall on samples, so the interpolated answers are exact. The falling
    # unity crossings are at 10^3.525 and 10^5.275 Hz.
    frequency = decade_sweep()
    decade = np.log10(frequency)
    knots_decade = [0.0, 3.0, 4.0, 5.0, 6.0, 8.0]
    knots_db     = [60.0, 21.0, -19.0, 11.0, -29.0, -60.0]
    magnitude = 10 ** (np.interp(decade, knots_decade, knots_db) / 20)
    phase = np.radians(np.interp(decade, knots_decade, phase_knots))
    return frequency, magnitude * np.exp(1j * phase)


LATER_WORST   = [-5.0, -80.0, -90.0, -120.0, -130.0, -180.0]
EARLIER_WORST = [-5.0, -120.0, -130.0, -100.0, -100.0, -180.0]


def test_worst_crossing_is_the_later_one():
    figures = loop_margin(*piecewise_loop(LATER_WORST))
    assert figures.pm_deg == pytest.approx(180 - 120 - 10 * 0.275, abs=1e-9)
    assert figures.ugf_hz == pytest.approx(10 ** 5.275, rel=1e-9)


def test_worst_crossing_is_the_earlier_one():
    figures = loop_margin(*piecewise_loop(EARLIER_WORST))
    assert figures.pm_deg == pytest.approx(180 - 120 - 10 * 0.525, abs=1e-9)
    assert figures.ugf_hz == pytest.approx(10 ** 3.525, rel=1e-9)


def test_loop_refuses_a_gain_not_above_unity_at_the_start():
    frequency = decade_sweep()
    with pytest.raises(MeasurementError, match="not above 1"):
        loop_margin(frequency, two_pole(frequency, 0.9, 100, 100e3))


def test_loop_refuses_a_gain_that_never_falls_below_unity():
    frequency = decade_sweep(stop=1e4)
    with pytest.raises(MeasurementError, match="above unity"):
        loop_margin(frequency, two_pole(frequency, 1000, 100, 100e3))


def test_loop_refuses_a_sweep_that_ends_above_unity():
    frequency, gain = piecewise_loop(LATER_WORST)
    keep = frequency <= 10 ** 4.9
    with pytest.raises(MeasurementError, match="above unity"):
        loop_margin(frequency[keep], gain[keep])


def test_loop_refuses_a_reversed_sign():
    frequency = decade_sweep()
    with pytest.raises(MeasurementError, match="not positive"):
        loop_margin(frequency, -two_pole(frequency, 1000, 100, 100e3))


def test_loop_refuses_nan():
    frequency = decade_sweep()
    gain = two_pole(frequency, 1000, 100, 100e3)
    gain[40] = complex(math.nan, 0)
    with pytest.raises(MeasurementError, match="NaN"):
        loop_margin(frequency, gain)


# ---------------------------------------------------------------------------
# Wake-up
# ---------------------------------------------------------------------------

STEP_NS = 1e-9


def wake_record(vout_after, start, stop=40e-6, vin=1.8, en_start=1e-6, en_rise=10e-9):
    time = np.arange(round(stop / STEP_NS) + 1) * STEP_NS
    ven = np.interp(time, [0, en_start, en_start + en_rise, stop], [0, 0, vin, vin])
    elapsed = np.clip(time - start, 0, None)
    vout = np.where(time > start, vout_after(elapsed), 0.0)
    return time, np.full_like(time, vin), ven, vout


def second_order_error(elapsed, zeta, omega):
    sigma = zeta * omega
    damped = omega * math.sqrt(1 - zeta ** 2)
    return -np.exp(-sigma * elapsed) * (np.cos(damped * elapsed) + sigma / damped * np.sin(damped * elapsed))


def test_first_order_settling():
    tau = 0.5e-6
    time, vin, ven, vout = wake_record(lambda elapsed: 1.4 * (1 - np.exp(-elapsed / tau)), start=1.3e-6)
    expected = 1.3e-6 + tau * math.log(100) - 1.005e-6

    assert enable_time(time, vin, ven) == pytest.approx(1.005e-6, abs=1e-12)
    assert wake_time(time, vin, ven, vout, 1.40) == pytest.approx(expected, abs=2e-9)


def test_second_order_settling():
    overshoot = 0.20
    zeta = -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2)
    omega = 2 * math.pi * 1e6
    damped = omega * math.sqrt(1 - zeta ** 2)

    # Error peaks are overshoot^k at k pi / damped. The second (4%) is the last
    # outside the band and the third (0.8%) is inside, so the band is left for
    # good between the second peak and the next zero of the error.
    low = 2 * math.pi / damped
    high = (3 * math.pi - math.acos(zeta)) / damped
    for _ in range(200):
        middle = (low + high) / 2
        if abs(second_order_error(middle, zeta, omega)) > 0.01:
            low = middle
        else:
            high = middle
    expected = 1.3e-6 + low - 1.005e-6

    time, vin, ven, vout = wake_record(lambda elapsed: 1.4 * (1 + second_order_error(elapsed, zeta, omega)),
                                       start=1.3e-6)
    assert vout.max() == pytest.approx(1.4 * (1 + overshoot), rel=1e-4)
    assert wake_time(time, vin, ven, vout, 1.40) == pytest.approx(expected, abs=2e-9)


def test_enable_threshold_follows_vin():
    tau = 0.5e-6
    time, vin, ven, vout = wake_record(lambda elapsed: 1.4 * (1 - np.exp(-elapsed / tau)), start=2.0e-6,
                                       vin=1.95, en_start=1e-6, en_rise=1e-6)
    assert enable_time(time, vin, ven) == pytest.approx(1.5e-6, abs=1e-12)
    assert wake_time(time, vin, ven, vout, 1.40) == pytest.approx(0.5e-6 + tau * math.log(100), abs=2e-9)


def test_wake_is_zero_when_vout_never_leaves_the_band():
    time, vin, ven, _ = wake_record(lambda elapsed: elapsed, start=0.0)
    vout = 1.4 + 0.003 * np.sin(2 * np.pi * 1e6 * time)
    assert wake_time(time, vin, ven, vout, 1.40) == 0.0


def test_wake_refuses_a_record_that_never_settles():
    # ringing that decays too slowly to hold 0.25% over the last microsecond
    tau = 30e-6
    ringing = lambda elapsed: 1.4 * (1 - np.exp(-elapsed / tau) * np.cos(2 * np.pi * 0.5e6 * elapsed))
    time, vin, ven, vout = wake_record(ringing, start=1.3e-6)
    with pytest.raises(MeasurementError, match="does not settle"):
        wake_time(time, vin, ven, vout, 1.40)

    ramping = lambda elapsed: 1.3 + 0.01 * elapsed / 1e-6
    time, vin, ven, vout = wake_record(ramping, start=1.3e-6, stop=10e-6)
    with pytest.raises(MeasurementError, match="does not settle"):
        wake_time(time, vin, ven, vout, 1.40)


def test_wake_from_the_last_enable_edge():
    tau = 0.5e-6
    time, vin, ven, vout = wake_record(lambda elapsed: 1.4 * (1 - np.exp(-elapsed / tau)), start=6.0e-6)
    # EN low from 5 to 5.5 us, high again before VOUT starts
    ven = np.where((time > 5.0e-6) & (time < 5.5e-6), 0.0, ven)
    assert enable_time(time, vin, ven, "last") == pytest.approx(5.5e-6, abs=2e-9)
    assert wake_time(time, vin, ven, vout, 1.40, "last") == pytest.approx(0.5e-6 + tau * math.log(100), abs=3e-9)


def test_ramp_from_vin_at_1v70():
    tau = 0.5e-6
    time = np.arange(40001) * STEP_NS
    vin = np.clip(1.80 * time / 20e-6, 0, 1.80)
    vout = np.where(time > 19e-6, 1.4 * (1 - 0.5 * np.exp(-(time - 19e-6) / tau)), 0.0)
    seconds, peak = ramp_figures(time, vin, vout, 1.40)
    # VIN passes 1.70 V at 18.889 us, VOUT settles at 19 us + tau ln 50
    assert seconds == pytest.approx(19e-6 + tau * math.log(50) - 1.70 / 1.80 * 20e-6, abs=3e-9)
    assert peak == pytest.approx(0.0, abs=1e-9)

    bump = vout * (1 + 0.02 * np.exp(-((time - 35e-6) / 0.3e-6) ** 2))
    assert ramp_figures(time, vin, bump, 1.40)[1] == pytest.approx(2.0, abs=1e-3)
    with pytest.raises(MeasurementError, match="never reaches"):
        ramp_figures(time, vin * 0.9, vout, 1.40)


def test_wake_refuses_an_enable_that_never_rises():
    time, vin, _, vout = wake_record(lambda elapsed: 1.4 + 0 * elapsed, start=1.3e-6)
    with pytest.raises(MeasurementError, match="EN never rises"):
        wake_time(time, vin, np.zeros_like(time), vout, 1.40)
    with pytest.raises(MeasurementError, match="EN never rises"):
        wake_time(time, vin, vin.copy(), vout, 1.40)


def test_wake_holds_the_final_value_to_the_target():
    time, vin, ven, vout = wake_record(lambda elapsed: 1.25 * (1 - np.exp(-elapsed / 0.5e-6)), start=1.3e-6)
    with pytest.raises(MeasurementError, match="more than 10%"):
        wake_time(time, vin, ven, vout, 1.40)
    assert wake_time(time, vin, ven, vout * 1.31 / 1.25, 1.40) > 0


# ---------------------------------------------------------------------------
# Load steps
# ---------------------------------------------------------------------------

def pwl_record(iload_knots, vout_knots, stop=16e-6):
    # knots in us and mA, all on the sample grid, so extremes are samples
    time = np.arange(round(stop / STEP_NS) + 1) * STEP_NS
    iload_time, iload_ma = np.array(iload_knots).T
    vout_time, vout_v = np.array(vout_knots).T
    return time, np.interp(time, vout_time * 1e-6, vout_v), np.interp(time, iload_time * 1e-6, iload_ma * 1e-3)


def step_record(dips, bumps):
    iload = [(0, 0.1), (2.0, 0.1), (2.1, 5.0), (6.0, 5.0), (6.1, 0.1), (10.0, 0.1),
             (10.1, 5.0), (10.6, 5.0), (10.7, 0.1), (16.0, 0.1)]
    # Each rising edge rings back above its start and each falling one below,
    # and the dip after the last falling edge is deeper than either rising
    # dip, so a swapped sign or an uncut window gives another answer.
    vout = [(0, 1.400), (2.05, 1.400), (2.25, 1.400 - dips[0]), (2.6, 1.430), (3.2, 1.395),
            (6.05, 1.395), (6.25, 1.395 + bumps[0]), (6.6, 1.380), (7.2, 1.400),
            (10.05, 1.400), (10.25, 1.400 - dips[1]), (10.45, 1.300), (10.65, 1.300),
            (10.85, 1.300 + bumps[1]), (11.2, 1.060), (11.6, 1.400), (16.0, 1.400)]
    return pwl_record(iload, vout)


@pytest.mark.parametrize("dips, bumps", [((0.250, 0.290), (0.180, 0.200)),
                                         ((0.290, 0.250), (0.200, 0.180))])
def test_worst_step_excursions(dips, bumps):
    time, vout, iload = step_record(dips, bumps)
    figures = step_excursions(time, vout, iload)
    assert figures.undershoot == pytest.approx(0.290, abs=1e-9)
    assert figures.overshoot == pytest.approx(0.200, abs=1e-9)


def test_edges_and_windows():
    time, _, iload = step_record((0.250, 0.290), (0.180, 0.200))
    edges = load_edges(time, iload)
    # 2% of the 4.9 mA range is 0.098 mA, 2 ns into a 100 ns edge
    assert [edge.rising for edge in edges] == [True, False, True, False]
    assert [edge.start for edge in edges] == pytest.approx([2.002e-6, 6.002e-6, 10.002e-6, 10.602e-6], abs=1e-13)


def test_staircase_keeps_each_edge():
    iload = [(0, 0.1), (2.0, 0.1), (2.1, 2.5), (5.0, 2.5), (5.1, 5.0), (8.0, 5.0), (8.1, 0.1), (12.0, 0.1)]
    vout = [(0, 1.400), (2.05, 1.400), (2.25, 1.280), (3.0, 1.380), (5.05, 1.380), (5.25, 1.230),
            (6.0, 1.370), (8.05, 1.370), (8.25, 1.570), (9.0, 1.400), (12.0, 1.400)]
    time, vout, iload = pwl_record(iload, vout, stop=12e-6)

    edges = load_edges(time, iload)
    assert [edge.rising for edge in edges] == [True, True, False]
    assert [edge.start for edge in edges] == pytest.approx(
        [2.0e-6 + 100e-9 * 0.098 / 2.4, 5.0e-6 + 100e-9 * 0.098 / 2.5, 8.0e-6 + 100e-9 * 0.098 / 4.9], abs=1e-13)

    figures = step_excursions(time, vout, iload)
    assert figures.undershoot == pytest.approx(0.150, abs=1e-9)
    assert figures.overshoot == pytest.approx(0.200, abs=1e-9)


def test_ripple_below_the_threshold_makes_no_edge():
    time, vout, iload = step_record((0.250, 0.290), (0.180, 0.200))
    iload = iload + 0.003 * 4.9e-3 * np.sin(2 * np.pi * 3e6 * time)
    assert len(load_edges(time, iload)) == 4
    figures = step_excursions(time, vout, iload)
    assert figures.undershoot == pytest.approx(0.290, abs=1e-9)
    assert figures.overshoot == pytest.approx(0.200, abs=1e-9)


def test_step_refuses_a_record_without_both_edges():
    rising = [(0, 0.1), (2.0, 0.1), (2.1, 5.0), (6.0, 5.0)]
    vout = [(0, 1.4), (6.0, 1.4)]
    time, vout_rising, iload = pwl_record(rising, vout, stop=6e-6)
    with pytest.raises(MeasurementError, match="no falling load edge"):
        step_excursions(time, vout_rising, iload)

    falling = [(0, 5.0), (2.0, 5.0), (2.1, 0.1), (6.0, 0.1)]
    time, vout_falling, iload = pwl_record(falling, vout, stop=6e-6)
    with pytest.raises(MeasurementError, match="no rising load edge"):
        step_excursions(time, vout_falling, iload)

    with pytest.raises(MeasurementError, match="constant"):
        step_excursions(time, vout_falling, np.full_like(time, 1e-4))


def test_step_refuses_a_negative_load():
    time, vout, iload = step_record((0.250, 0.290), (0.180, 0.200))
    with pytest.raises(MeasurementError, match="negative"):
        step_excursions(time, vout, -iload)


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def test_read_columns_by_name(tmp_path):
    path = write_record(tmp_path / "step.txt", {"time": [0, 1e-9, 2e-9], "iload": [1e-4, 2e-4, 3e-4],
                                                "vout": [1.4, 1.3, 1.2]})
    columns = read_columns(path, ["time", "vout", "iload"])
    assert columns["vout"] == pytest.approx([1.4, 1.3, 1.2])
    assert columns["iload"] == pytest.approx([1e-4, 2e-4, 3e-4])


GARBLED = {
    "empty":          ("", "empty"),
    "blank":          ("\n  \n", "empty"),
    "header only":    (" time vout iload\n", "fewer than two samples"),
    "one sample":     (" time vout iload\n 0 1.4 1e-4\n", "fewer than two samples"),
    "no header":      (" 0 1.4 1e-4\n 1e-9 1.4 1e-4\n", "not column names"),
    "not a number":   (" time vout iload\n 0 1.4 1e-4\n 1e-9 1.4x 1e-4\n", "line 3 holds a field"),
    "short line":     (" time vout iload\n 0 1.4 1e-4\n 1e-9 1.4\n", "line 3 has 2 fields"),
    "missing column": (" time vout\n 0 1.4\n 1e-9 1.4\n", "missing column iload"),
    "twice":          (" time vout vout iload\n 0 1.4 1.4 1e-4\n 1e-9 1.4 1.4 1e-4\n", "appears twice"),
    "nan":            (" time vout iload\n 0 1.4 1e-4\n 1e-9 nan 1e-4\n", "not finite at sample 2"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_read_columns_refuses_garbled_files(tmp_path, case):
    text, message = GARBLED[case]
    path = tmp_path / "step.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_columns(path, ["time", "vout", "iload"])


def test_read_columns_refuses_missing_and_binary_files(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_columns(tmp_path / "loop.txt", ["frequency"])
    (tmp_path / "loop.txt").write_bytes(b"\xff\xfe\x00\x81")
    with pytest.raises(MeasurementError, match="not a text file"):
        read_columns(tmp_path / "loop.txt", ["frequency"])


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_gain_margin_of_three_equal_poles():
    # 1000 / (1 + j f/1 MHz)^3 turns through -180 deg at sqrt(3) MHz, where
    # its magnitude is 1000/8, so the margin is -42 dB: an unstable loop
    # reads as a negative margin, never as a pass.
    frequency = decade_sweep(start=1.0, stop=1e9, per_decade=200)
    gain = 1000 / (1 + 1j * frequency / 1e6) ** 3
    figures = loop_margin(frequency, gain)
    assert figures.gm_db == pytest.approx(-20 * math.log10(125), abs=0.01)

    gain = 4 / (1 + 1j * frequency / 1e6) ** 3
    assert loop_margin(frequency, gain).gm_db == pytest.approx(20 * math.log10(2), abs=0.01)


def test_gain_margin_of_two_poles_is_bounded_by_the_sweep_end():
    frequency = decade_sweep()
    figures = loop_margin(frequency, two_pole(frequency, 1000, 100, 400e3))
    assert figures.gm_db == pytest.approx(-20 * math.log10(abs(two_pole(1e8, 1000, 100, 400e3))), abs=1e-6)


def test_cli_loop(tmp_path):
    frequency = decade_sweep()
    gain = two_pole(frequency, 1000, 100, 400e3)
    write_record(tmp_path / "loop.txt", {"frequency": frequency, "tre": gain.real, "tim": gain.imag})
    margin, ugf = two_pole_answer(1000, 100, 400e3)

    result = run_cli("loop", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["pm_deg", "ugf_hz", "dc_gain_db", "gm_db"]
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.02)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=1e-3)
    assert figures["dc_gain_db"] == pytest.approx(60.0, abs=1e-3)


def test_cli_loop_with_a_file_argument():
    result = run_cli("loop", str(CASES / "measure_two_pole_loop.txt"))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["pm_deg"] == pytest.approx(two_pole_answer(1000, 100, 100e3)[0], abs=0.02)


def test_cli_wake(tmp_path):
    tau = 0.5e-6
    time, vin, ven, vout = wake_record(lambda elapsed: 1.4 * (1 - np.exp(-elapsed / tau)), start=1.3e-6)
    write_record(tmp_path / "wake.txt", {"time": time, "vin": vin, "ven": ven, "vout": vout})

    result = run_cli("wake", "--target", "1.40", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["wake_us", "overshoot_pct"]
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["wake_us"] == pytest.approx(0.295 + 0.5 * math.log(100), abs=2e-3)

    result = run_cli("wake", "--target", "1.80", folder=tmp_path)
    assert result.returncode == 1
    assert "more than 10%" in result.stderr
    assert result.stdout == ""


def settling_record():
    # first-order recovery after each edge, 0.4 and 0.8 us time constants
    iload = [(0, 0.1), (2.0, 0.1), (2.1, 5.0), (10.0, 5.0), (10.1, 0.1), (18.0, 0.1)]
    time, _, iload = pwl_record(iload, [(0, 1.4), (18.0, 1.4)], stop=18e-6)
    vout = np.full_like(time, 1.400)
    rise = time > 2.002e-6
    vout[rise] = 1.395 - 0.25 * np.exp(-(time[rise] - 2.002e-6) / 0.4e-6)
    fall = time > 10.002e-6
    vout[fall] = 1.400 + 0.20 * np.exp(-(time[fall] - 10.002e-6) / 0.8e-6)
    return time, vout, iload


def test_step_settling_after_every_edge():
    time, vout, iload = settling_record()
    # 1% of 1.395 V against 250 mV, and of 1.400 V against 200 mV
    first = 0.4e-6 * math.log(0.25 / (0.01 * 1.395))
    second = 0.8e-6 * math.log(0.20 / (0.01 * 1.400))
    assert step_settling(time, vout, iload) == pytest.approx(max(first, second), abs=3e-9)


def test_step_settling_refuses_an_edge_that_does_not_settle():
    time, vout, iload = step_record((0.250, 0.290), (0.180, 0.200))
    with pytest.raises(MeasurementError, match="does not settle"):
        step_settling(time, vout, iload)


def test_cli_step(tmp_path):
    time, vout, iload = settling_record()
    write_record(tmp_path / "step.txt", {"time": time, "vout": vout, "iload": iload})

    result = run_cli("step", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["undershoot_mv", "overshoot_mv", "settle_us"]
    assert figures["undershoot_mv"] == pytest.approx(255.0, abs=1)
    assert figures["overshoot_mv"] == pytest.approx(205.0, abs=1)
    assert figures["settle_us"] == pytest.approx(0.8 * math.log(0.20 / 0.014), abs=3e-3)


CLI_RECORDS = {
    "loop": ([],                   "loop.txt", " frequency tre\n 1 1000\n 10 100\n",
             " frequency tre tim\n 1 1000 0\n 10 1e2.5 0\n"),
    "wake": (["--target", "1.40"], "wake.txt", " time vin vout\n 0 1.8 0\n 1e-9 1.8 0\n",
             " time vin ven vout\n 0 1.8 0 0\n 1e-9 1.8 0 0 0\n"),
    "step": ([],                   "step.txt", " time vout\n 0 1.4\n 1e-9 1.4\n",
             " time vout iload\n 0 1.4 1e-4\n 1e-9 - 1e-4\n"),
}


@pytest.mark.parametrize("bench", list(CLI_RECORDS))
def test_cli_refuses_bad_records(tmp_path, bench):
    arguments, name, short_of_a_column, garbled = CLI_RECORDS[bench]
    cases = [(None, "no such file"), ("", "empty"), (garbled, "line 3"), (short_of_a_column, "missing column")]
    for text, message in cases:
        if text is not None:
            (tmp_path / name).write_text(text)
        result = run_cli(bench, *arguments, folder=tmp_path)
        assert result.returncode == 1, text
        assert message in result.stderr
        assert result.stdout == ""


def test_cli_settle(tmp_path):
    time = np.arange(20001) * STEP_NS
    vout = 1.4 + 0.2 * np.exp(-time / 1e-6)
    write_record(tmp_path / "settle.txt", {"time": time, "vout": vout})
    result = run_cli("settle", "--target", "1.40", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["settle_us"] == pytest.approx(math.log(0.2 / 0.014), abs=2e-3)

    write_record(tmp_path / "settle.txt", {"time": time, "vout": 1.30 + 0.01 * time / 1e-6})
    result = run_cli("settle", "--target", "1.40", folder=tmp_path)
    assert result.returncode == 1 and "does not settle" in result.stderr


def test_cli_needs_a_record_and_a_target():
    result = run_cli("step")
    assert result.returncode == 1 and "SIGNOFF_DIR is not set" in result.stderr

    result = run_cli("wake", str(CASES / "measure_two_pole_loop.txt"))
    assert result.returncode != 0 and "--target" in result.stderr
