# ---------------------------------------------------------------------------
# test_vilmo_d_measure.py   known-answer tests of VILMO-D's measurements
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vilmo.measure import MeasurementError
from vilmo_d.measure import period_mean, psrr_db, ramp_figures, settled_mean, wake_time

ROOT = Path(__file__).resolve().parent.parent


def write_record(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "".join(f"{value: .8e} " for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(*arguments, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "vilmo_d.measure", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures_of(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


# limit cycle of 10 mV peak to peak, 170 ns period, about 1.40 V
def limit_cycle(time, centre=1.40, amplitude=5e-3, period=170e-9):
    return centre + amplitude * np.sign(np.sin(2 * np.pi * time / period))


# ---------------------------------------------------------------------------
# Settled value
# ---------------------------------------------------------------------------

def test_period_mean_ignores_a_partial_period():
    time = np.linspace(0, 1.25e-6, 12501)
    vout = limit_cycle(time, period=500e-9)
    assert period_mean(time, vout, 0, 1.25e-6) == pytest.approx(1.40, abs=1e-4)
    # the plain mean of a window with a partial period is off by more
    plain = np.trapezoid(vout, time) / time[-1]
    assert abs(plain - 1.40) > 5e-4


def test_period_mean_of_a_flat_record():
    time = np.linspace(0, 1e-6, 11)
    assert period_mean(time, np.full(11, 1.39), 0, 1e-6) == pytest.approx(1.39)


def test_settled_mean_far_from_target_fails():
    time = np.linspace(0, 4e-6, 401)
    with pytest.raises(MeasurementError, match="more than 10%"):
        settled_mean(time, np.full(401, 1.0), 1.40)


def test_settled_mean_short_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError, match="shorter"):
        settled_mean(time, np.full(101, 1.40), 1.40)


# ---------------------------------------------------------------------------
# Wake-up
# ---------------------------------------------------------------------------

def wake_record(delay=1e-6, rise=2e-6, stop=8e-6):
    time = np.linspace(0, stop, 16001)
    vin = np.full_like(time, 1.8)
    ven = np.where(time >= delay, 1.8, 0.0)
    ramp = np.clip((time - delay) / rise, 0, 1)
    vout = ramp * limit_cycle(time)
    return time, vin, ven, vout


def test_wake_time_of_a_linear_ramp_with_a_limit_cycle():
    time, vin, ven, vout = wake_record()
    # VOUT reaches 99% of 1.40 V less the limit cycle's low side at about 0.985 of the ramp
    seconds = wake_time(time, vin, ven, vout, 1.40)
    assert 1.9e-6 < seconds < 2.0e-6


def test_wake_time_doubles_with_the_ramp():
    short = wake_time(*wake_record(rise=1e-6), 1.40)
    long = wake_time(*wake_record(rise=2e-6), 1.40)
    assert long == pytest.approx(2 * short, rel=0.05)


def test_wake_time_limit_cycle_wider_than_the_band_never_settles():
    time, vin, ven, vout = wake_record()
    vout = np.clip((time - 1e-6) / 2e-6, 0, 1) * limit_cycle(time, amplitude=20e-3)
    with pytest.raises(MeasurementError, match="outside the band"):
        wake_time(time, vin, ven, vout, 1.40)


def test_wake_cli_reads_the_record(tmp_path):
    time, vin, ven, vout = wake_record()
    write_record(tmp_path / "wake.txt", {"time": time, "vin": vin, "ven": ven, "vout": vout})
    result = run_cli("wake", "--target", "1.40", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert 1.9 < figures_of(result.stdout)["wake_us"] < 2.0


def test_wake_cli_missing_column_fails(tmp_path):
    time, vin, ven, vout = wake_record()
    write_record(tmp_path / "wake.txt", {"time": time, "vin": vin, "vout": vout})
    result = run_cli("wake", "--target", "1.40", folder=tmp_path)
    assert result.returncode != 0
    assert "missing column ven" in result.stderr


def test_wake_cli_garbled_record_fails(tmp_path):
    (tmp_path / "wake.txt").write_text("time vin ven vout\n0 1.8 x 0\n1e-6 1.8 1.8 1.4\n")
    result = run_cli("wake", "--target", "1.40", folder=tmp_path)
    assert result.returncode != 0


# ---------------------------------------------------------------------------
# Supply ramp
# ---------------------------------------------------------------------------

def test_ramp_figures_time_and_peak():
    time = np.linspace(0, 20e-6, 20001)
    vin = np.clip(time / 10e-6, 0, 1) * 1.8
    # VOUT follows late, overshoots by 2% and settles at 1.40 V
    vout = np.where(time < 10e-6, 0.0, 1.40)
    vout = np.where((time >= 10e-6) & (time < 11e-6), 1.428, vout)
    seconds, peak = ramp_figures(time, vin, vout, 1.40)
    # VIN reaches 1.70 V at 9.444 us, VOUT is inside the band from 11 us
    assert seconds == pytest.approx(11e-6 - 1.70 / 1.8 * 10e-6, rel=1e-3)
    assert peak == pytest.approx(2.0, rel=1e-3)


def test_ramp_figures_vin_never_reaches_170_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasurementError, match="never reaches"):
        ramp_figures(time, np.full(101, 1.6), np.full(101, 1.4), 1.40)


# ---------------------------------------------------------------------------
# Supply rejection
# ---------------------------------------------------------------------------

def psrr_record(step=0.05, change=1e-3, sign=1):
    time = np.linspace(0, 8e-6, 80001)
    edge = np.clip((time - 3e-6) / 1e-6, 0, 1)
    vin = 1.8 + sign * step * edge
    vout = limit_cycle(time) + sign * change * edge
    return time, vin, vout


@pytest.mark.parametrize("sign", [1, -1])
def test_psrr_of_a_known_change(sign):
    time, vin, vout = psrr_record(sign=sign)
    rejection, before, after = psrr_db(time, vin, vout)
    assert rejection == pytest.approx(20 * math.log10(0.05 / 1e-3), abs=0.2)
    assert after - before == pytest.approx(sign * 1e-3, abs=2e-5)


def test_psrr_tenfold_change_loses_20_db():
    small = psrr_db(*psrr_record(change=0.5e-3))[0]
    large = psrr_db(*psrr_record(change=5e-3))[0]
    assert small - large == pytest.approx(20, abs=0.3)


def test_psrr_without_a_step_fails():
    time, vin, vout = psrr_record(step=0.0)
    with pytest.raises(MeasurementError, match="moves only"):
        psrr_db(time, vin, vout)


def test_psrr_step_too_early_fails():
    time = np.linspace(0, 8e-6, 8001)
    vin = 1.8 + 0.05 * np.clip((time - 1e-6) / 1e-6, 0, 1)
    with pytest.raises(MeasurementError, match="before the VIN step"):
        psrr_db(time, vin, limit_cycle(time))
