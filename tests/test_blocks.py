# ---------------------------------------------------------------------------
# test_blocks.py   block fits of the behavioural model, known answers
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import pytest

from vilmo import blocks
from vilmo.budget import BenchError, Environment

CASES = Path(__file__).resolve().parent / "cases"
SEED  = 7

VIN          = 1.80
PG_HELD      = VIN - 0.75
UT           = blocks.thermal_voltage(27.0)
FB_SWEEP     = (-0.20, 0.15, 1e-3)     # V about VREF, as block_amplifier.sp sweeps it
BOOST_START  = 1e-6
BOOST_EDGE   = 100e-9

# ---------------------------------------------------------------------------
# Known amplifier and pass stage
# ---------------------------------------------------------------------------
#   name           value
AMPLIFIER = {
    "i_tail":       2.5e-6,
    "i_window":     2.5e-6,
    "v_lin":        0.075,
    "i_mod":        20e-6,
    "i_fine":       20e-6,
    "e_fine":       0.030,
    "w_fine":       0.004,
    "i_coarse":     40e-6,
    "e_coarse_lo":  0.050,
    "e_coarse_hi":  0.120,
    "i_up":         15e-6,
    "e_up_lo":      0.040,
    "e_up_hi":      0.110,
    "r_out":        3.5e6,
    "v_dm":         1.00,
}

SINK = {"i_sink": 400e-6, "e_sink_lo": 0.015, "e_sink_hi": 0.100}

#   name      value
PASS = {
    "i_spec":   5e-3,
    "v_th":     0.95,
    "n_p":      1.5,
    "lambda":   0.3,
    "v_sat":    0.30,
}


def noise(size, scale):
    return np.random.default_rng(SEED).normal(0.0, scale, size)


def fb_sweep():
    # vid rising, as the bench hands it over
    low, high, increment = FB_SWEEP
    return np.round(np.arange(-high, -low + increment / 2, increment), 6)


def amplifier_curves(p=AMPLIFIER, scale=0.3e-9):
    vid = fb_sweep()
    off = blocks.amplifier_current(vid, 0.0, p, PG_HELD, VIN) + noise(len(vid), scale)
    on = blocks.amplifier_current(vid, 1.0, p, PG_HELD, VIN) + noise(len(vid), scale)[::-1]
    pg = PG_HELD + np.arange(-0.2, 0.2001, 0.01)
    pg_current = blocks.amplifier_current(0.0, 0.0, p, pg, VIN)
    return vid, off, on, pg, pg_current


def fit_known(vid, off, on, pg, pg_current, p=AMPLIFIER):
    return blocks.fit_amplifier(vid, off, on, pg, pg_current, VIN, PG_HELD, p["i_tail"], p["i_window"])


def pass_sweeps(p=PASS, scale=0.005):
    vsg = np.arange(0.0, VIN + 1e-9, 0.002)
    columns = [(vsg, np.full(len(vsg), vsd), blocks.pass_current(vsg, vsd, p, UT)) for vsd in (0.4, 0.6, 0.8, 1.2)]
    vsg, vsd, current = (np.concatenate(parts) for parts in zip(*columns))
    return vsg, vsd, current * (1.0 + noise(len(current), scale))


# ---------------------------------------------------------------------------
# Model equations
# ---------------------------------------------------------------------------

def test_step_and_ramp_end_points():
    assert blocks.step(0.03, 0.03, 0.005) == pytest.approx(0.5)
    assert blocks.step(1.0, 0.03, 0.005) == pytest.approx(1.0)
    assert blocks.ramp(0.0, 0.04, 0.10) < 0.01
    assert blocks.ramp(0.07, 0.04, 0.10) == pytest.approx(0.5, abs=0.01)
    assert blocks.ramp(0.20, 0.04, 0.10) == pytest.approx(1.0, abs=0.01)


def test_amplifier_sinks_when_vout_is_low():
    assert blocks.amplifier_current(0.1, 0.0, AMPLIFIER, PG_HELD, VIN) > 20e-6
    assert blocks.amplifier_current(-0.12, 0.0, AMPLIFIER, PG_HELD, VIN) < -10e-6


def test_pass_gm_is_the_slope_of_the_current():
    vsg = np.array([0.8, 1.0, 1.2])
    slope = (blocks.pass_current(vsg + 1e-6, 0.4, PASS, UT) - blocks.pass_current(vsg - 1e-6, 0.4, PASS, UT)) / 2e-6
    assert blocks.pass_gm(vsg, 0.4, PASS, UT) == pytest.approx(slope, rel=1e-5)


def test_pass_vsg_inverts_the_current():
    vsg = blocks.pass_vsg(1e-3, 0.4, PASS, UT)
    assert blocks.pass_current(vsg, 0.4, PASS, UT) == pytest.approx(1e-3, rel=1e-9)


def test_thermal_voltage():
    assert blocks.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)
    assert blocks.thermal_voltage(-20.0) < blocks.thermal_voltage(85.0)


# ---------------------------------------------------------------------------
# Divider, bias and enable
# ---------------------------------------------------------------------------

def test_divider():
    found = blocks.divider_parameters(1.40, 1.00, 5e-6)
    assert found["ratio"] == pytest.approx(1.0 / 1.4)
    assert found["r_div"] == pytest.approx(280e3)


@pytest.mark.parametrize("vout, fb, current", [(1.40, 1.50, 5e-6), (1.40, 1.00, -5e-6), (1.40, math.nan, 5e-6),
                                                (1.40, 1.00, "")])
def test_divider_refuses(vout, fb, current):
    with pytest.raises(BenchError):
        blocks.divider_parameters(vout, fb, current)


def test_bias_charge():
    time = np.linspace(0.0, 10e-6, 2001)
    enable = np.where(time >= 1e-6, VIN, 0.0)
    nbias = np.clip((time - 1e-6) * 1e-6 / 2e-12, 0.0, 0.6)
    assert blocks.bias_charge(time, enable, nbias, VIN, 1e-6) == pytest.approx(2e-12, rel=0.01)
    # half the current charges the same load twice as slowly
    slow = np.clip((time - 1e-6) * 0.5e-6 / 2e-12, 0.0, 0.6)
    assert blocks.bias_charge(time, enable, slow, VIN, 0.5e-6) == pytest.approx(2e-12, rel=0.01)
    with pytest.raises(BenchError):
        blocks.bias_charge(time, enable, np.zeros_like(time), VIN, 1e-6)
    with pytest.raises(BenchError):
        blocks.bias_charge(time, enable, nbias, VIN, -1e-6)
    with pytest.raises(BenchError):
        blocks.bias_charge(time, enable, nbias[:-5], VIN, 1e-6)
    with pytest.raises(BenchError):
        blocks.bias_charge(time, np.zeros_like(time), nbias, VIN, 1e-6)


def window_record(end=11e-6, on=0.6):
    time = np.arange(0.0, 40e-6, 10e-9)
    enable = np.where(time < 1e-6, 0.0, VIN)
    nboost = on * (time > 1.1e-6) * (1.0 - blocks.step(time, end, 0.3e-6)) + noise(len(time), 1e-4)
    return time, enable, nboost


def test_window_ends_at_half_the_on_level():
    time, enable, nboost = window_record()
    assert blocks.window_time(time, enable, nboost, VIN) == pytest.approx(10e-6, abs=30e-9)


@pytest.mark.parametrize("case", ["no edge", "falling edge", "never ends", "short", "nan", "empty"])
def test_window_refuses(case):
    time, enable, nboost = window_record()
    if case == "no edge":
        enable = np.zeros(len(time))
    elif case == "falling edge":
        enable = VIN - enable
    elif case == "never ends":
        nboost = np.where(time > 1.1e-6, 0.6, 0.0)
    elif case == "short":
        nboost = nboost[:-1]
    elif case == "nan":
        nboost[100] = math.nan
    else:
        time = enable = nboost = np.array([])
    with pytest.raises(BenchError):
        blocks.window_time(time, enable, nboost, VIN)


def test_enable_parameters():
    found = blocks.enable_parameters(1.40, 1.40 / 1700.0, 0.5, 0.25e-3)
    assert found["r_dis"] == pytest.approx(1700.0)
    assert found["g_clamp"] == pytest.approx(0.5e-3)
    with pytest.raises(BenchError):
        blocks.enable_parameters(1.40, -1e-3, 0.5, 0.25e-3)


def enb_record(delay=300e-9):
    time = np.arange(0.0, 6e-6, 2e-9)
    eni = np.where(time < 1e-6, VIN, 0.0)
    enb = VIN * np.clip((time - 1e-6) / (2.0 * delay), 0.0, 1.0)
    return time, eni, enb


def test_enb_delay():
    assert blocks.enb_delay(*enb_record(), VIN) == pytest.approx(300e-9, abs=3e-9)
    assert blocks.enb_delay(*enb_record(100e-9), VIN) == pytest.approx(100e-9, abs=3e-9)


@pytest.mark.parametrize("case", ["rising eni", "enb stays low", "wrong length"])
def test_enb_delay_refuses(case):
    time, eni, enb = enb_record()
    if case == "rising eni":
        eni = VIN - eni
    elif case == "enb stays low":
        enb = np.zeros(len(time))
    else:
        enb = enb[::2]
    with pytest.raises(BenchError):
        blocks.enb_delay(time, eni, enb, VIN)


# ---------------------------------------------------------------------------
# Amplifier
# ---------------------------------------------------------------------------

def test_output_line():
    pg = np.linspace(0.85, 1.25, 41)
    line = blocks.output_line(pg, (pg - 0.8) / 3.5e6)
    assert 1.0 / line.slope == pytest.approx(3.5e6, rel=1e-6)
    with pytest.raises(BenchError):
        blocks.output_line(pg, -(pg - 0.8) / 3.5e6)
    with pytest.raises(BenchError):
        blocks.output_line(pg, (pg - 0.8) ** 4)


def test_pair_from_the_balance_slopes():
    pair = dict(AMPLIFIER, i_fine=0.0, i_coarse=0.0, i_up=0.0)
    slope = lambda window: (blocks.amplifier_current(1e-6, window, pair, PG_HELD, VIN)
                            - blocks.amplifier_current(-1e-6, window, pair, PG_HELD, VIN)) / 2e-6
    v_lin, i_mod = blocks.pair_parameters(slope(0.0), slope(1.0), 2.5e-6, 2.5e-6)
    assert v_lin == pytest.approx(AMPLIFIER["v_lin"], rel=0.01)
    assert i_mod == pytest.approx(AMPLIFIER["i_mod"], rel=0.05)
    with pytest.raises(BenchError):
        blocks.pair_parameters(slope(1.0), slope(0.0), 2.5e-6, 2.5e-6)


def test_amplifier_fit_recovers_the_known_curves():
    fit = fit_known(*amplifier_curves())
    found = fit.curves.parameters
    assert fit.curves.worst < 0.2e-6
    assert fit.gm_off == pytest.approx(blocks.balance_gm(AMPLIFIER, 0.0, PG_HELD, VIN), rel=0.01)
    for name in ("v_lin", "r_out"):
        assert found[name] == pytest.approx(AMPLIFIER[name], rel=0.02), name
    assert found["i_mod"] == pytest.approx(AMPLIFIER["i_mod"], rel=0.10)
    for name in ("i_fine", "i_coarse", "i_up"):
        assert found[name] == pytest.approx(AMPLIFIER[name], rel=0.05), name
    for name in ("e_fine", "e_coarse_lo", "e_coarse_hi", "e_up_lo", "e_up_hi", "w_fine"):
        assert found[name] == pytest.approx(AMPLIFIER[name], abs=1.5e-3), name
    assert found["v_dm"] == pytest.approx(AMPLIFIER["v_dm"], abs=2e-3)
    assert set(found) == set(blocks.AMPLIFIER_NAMES)


def test_amplifier_fit_follows_a_halved_boost():
    half = dict(AMPLIFIER, i_fine=10e-6, i_coarse=20e-6)
    found = fit_known(*amplifier_curves(half), p=half).curves.parameters
    assert found["i_fine"] == pytest.approx(10e-6, rel=0.1)
    assert found["i_coarse"] == pytest.approx(20e-6, rel=0.05)


@pytest.mark.parametrize("case", ["sign", "swapped windows", "nan", "short", "empty", "pg sign"])
def test_amplifier_fit_refuses(case):
    vid, off, on, pg, pg_current = amplifier_curves()
    if case == "sign":
        off, on = -off, -on
    elif case == "swapped windows":
        off, on = on, off
    elif case == "nan":
        on[40] = math.nan
    elif case == "short":
        on = on[:-1]
    elif case == "empty":
        vid = off = on = np.array([])
    else:
        pg_current = -pg_current
    with pytest.raises(BenchError):
        fit_known(vid, off, on, pg, pg_current)


def test_amplifier_fit_refuses_a_large_residual():
    vid, off, on, pg, pg_current = amplifier_curves()
    off = off + 20e-6 * np.sin(vid / 0.01)
    with pytest.raises(BenchError):
        fit_known(vid, off, on, pg, pg_current)


def test_sink_fit():
    vid = fb_sweep()
    current = blocks.sink_current(vid, SINK) + noise(len(vid), 0.1e-6)
    fit = blocks.fit_sink(vid, current)
    assert fit.parameters["i_sink"] == pytest.approx(400e-6, rel=0.02)
    assert fit.parameters["e_sink_lo"] == pytest.approx(0.015, abs=1e-3)
    assert fit.parameters["e_sink_hi"] == pytest.approx(0.100, rel=0.03)


@pytest.mark.parametrize("case", ["sign", "mirrored", "nan", "empty"])
def test_sink_fit_refuses(case):
    vid = fb_sweep()
    current = blocks.sink_current(vid, SINK)
    if case == "sign":
        current = -current
    elif case == "mirrored":
        current = current[::-1]
    elif case == "nan":
        current[3] = math.nan
    else:
        vid = current = np.array([])
    with pytest.raises(BenchError):
        blocks.fit_sink(vid, current)


def boost_record(lag=80e-9, rise=28e-6):
    time = np.arange(0.0, 4e-6, 1e-9)
    start = BOOST_START + BOOST_EDGE / 2
    current = 0.1e-6 + rise * (1.0 - np.exp(-np.clip(time - start, 0.0, None) / lag))
    return time, current


def test_boost_time():
    for lag in (40e-9, 80e-9, 160e-9):
        time, current = boost_record(lag)
        assert blocks.boost_time(time, current, BOOST_START, BOOST_EDGE) == pytest.approx(lag, rel=0.02)


@pytest.mark.parametrize("case", ["falling", "record too short", "flat", "nan"])
def test_boost_time_refuses(case):
    time, current = boost_record()
    if case == "falling":
        current = -current
    elif case == "record too short":
        time, current = time[:900], current[:900]
    elif case == "flat":
        current = np.full(len(time), 1e-6)
    else:
        current[2000] = math.nan
    with pytest.raises(BenchError):
        blocks.boost_time(time, current, BOOST_START, BOOST_EDGE)


def test_capacitance():
    omega = 2.0 * math.pi * 100e3
    assert blocks.capacitance(omega * 42e-15, 100e3, "c_ea") == pytest.approx(42e-15)
    with pytest.raises(BenchError):
        blocks.capacitance(-omega * 42e-15, 100e3, "c_ea")
    with pytest.raises(BenchError):
        blocks.capacitance("nan", 100e3, "c_ea")


# ---------------------------------------------------------------------------
# Pass stage
# ---------------------------------------------------------------------------

def test_pass_fit_recovers_the_known_device():
    fit = blocks.fit_pass(*pass_sweeps(), UT)
    assert fit.worst < 0.03
    assert fit.parameters["v_th"] == pytest.approx(PASS["v_th"], abs=0.01)
    assert fit.parameters["n_p"] == pytest.approx(PASS["n_p"], rel=0.03)
    assert fit.parameters["i_spec"] == pytest.approx(PASS["i_spec"], rel=0.10)
    assert fit.parameters["lambda"] == pytest.approx(PASS["lambda"], rel=0.10)
    assert fit.parameters["v_sat"] == pytest.approx(PASS["v_sat"], rel=0.10)


@pytest.mark.parametrize("case", ["sign", "vsd", "nan", "short", "out of range"])
def test_pass_fit_refuses(case):
    vsg, vsd, current = pass_sweeps()
    if case == "sign":
        current = -current
    elif case == "vsd":
        vsd = -vsd
    elif case == "nan":
        current[500] = math.nan
    elif case == "short":
        vsd = vsd[:-1]
    else:
        current = current * 1e-6
    with pytest.raises(BenchError):
        blocks.fit_pass(vsg, vsd, current, UT)


def test_pass_levels_and_measured_gm():
    vsg = np.arange(0.0, 1.8, 0.001)
    current = 10e-3 * np.clip(vsg - 0.5, 0.0, None) ** 2
    levels = blocks.pass_levels(vsg, current, (0.1e-3, 1e-3))
    assert levels == pytest.approx([0.5 + 0.1, 0.5 + math.sqrt(0.1)], abs=2e-3)
    gm = blocks.measured_gm(vsg, current, (1e-3, 5e-3))
    assert gm == pytest.approx([2 * 10e-3 * math.sqrt(0.1), 2 * 10e-3 * math.sqrt(0.5)], rel=0.01)
    with pytest.raises(BenchError):
        blocks.pass_levels(vsg, current, (20e-3,))
    with pytest.raises(BenchError):
        blocks.pass_levels(vsg, -current, (1e-3,))


def test_pass_gm_check():
    vsg, vsd, current = pass_sweeps(scale=0.0)
    held = vsd == 0.4
    measured, fitted = blocks.pass_gm_check(vsg[held], 0.4, current[held], PASS, UT)
    assert fitted == pytest.approx(measured, rel=0.02)
    with pytest.raises(BenchError):
        blocks.pass_gm_check(vsg[held], 0.4, current[held], dict(PASS, n_p=2 * PASS["n_p"]), UT)


def test_nulling_factor_is_the_geometric_mean():
    k_rz, products = blocks.nulling_factor([1000.0, 100.0], [1e-3, 40e-3])
    assert k_rz == pytest.approx(2.0)
    assert products == pytest.approx([1.0, 4.0])
    with pytest.raises(BenchError):
        blocks.nulling_factor([1000.0, 0.0], [1e-3, 40e-3])
    with pytest.raises(BenchError):
        blocks.nulling_factor([1000.0], [1e-3, 40e-3])


def test_split_capacitance():
    c_pg, c_cc = blocks.split_capacitance([43e-12, 45e-12], [40e-12, 40e-12])
    assert c_pg == pytest.approx(4e-12)
    assert c_cc == pytest.approx(40e-12)
    with pytest.raises(BenchError):
        blocks.split_capacitance([40e-12, 45e-12], [43e-12, 40e-12])
    with pytest.raises(BenchError):
        blocks.split_capacitance([], [])


# ---------------------------------------------------------------------------
# Records and decks
# ---------------------------------------------------------------------------

def test_read_record():
    time, en, nboost = blocks.read_record(CASES / "block_bias_window.txt", ("en_level", "nboost_level"))
    assert len(time) == len(en) == len(nboost) == 6
    assert time[1] == pytest.approx(9.52794765e-06)
    assert en[1] == pytest.approx(1.8)
    assert nboost[1] == pytest.approx(0.591601572)


@pytest.mark.parametrize("text", ["", " time en_level\n", " time other nboost_level\n 0 0 0\n 1 1 1\n 2 2 2\n",
                                  " time en_level nboost_level\n 0 0 0\n 1 1 x\n 2 2 2\n",
                                  " time en_level nboost_level\n 0 0 0\n 1 1\n 2 2 2\n"])
def test_read_record_refuses(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        blocks.read_record(path, ("en_level", "nboost_level"))
    with pytest.raises(BenchError):
        blocks.read_record(tmp_path / "missing.txt", ("en_level", "nboost_level"))


def environment(tmp_path):
    return Environment(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


@pytest.mark.parametrize("name", ["divider", "bias", "amplifier", "pass", "pass_ac", "enable"])
def test_block_decks_take_the_corner(tmp_path, name):
    env = environment(tmp_path)
    levels = {f"pg_level_{k}": 1.0 for k in range(len(blocks.GM_LOADS))} if name == "pass_ac" else None
    lines = blocks.block_deck(env, name, levels).splitlines()
    assert lines[0].startswith("VILMO block bench")
    assert lines[1:3] == [f".include {env.header}", f".include {env.netlist}"]
    assert "set num_threads=1" in lines
    assert lines[-1] == ".end"
    assert not any(line.lower().startswith(".include") for line in lines[3:])
    if name != "divider":
        assert any(line.split()[:5] == ["vsupply", "vin", "0", "dc", "{vdd}"] for line in lines)


def test_pass_levels_go_ahead_of_the_deck(tmp_path):
    env = environment(tmp_path)
    levels = {f"pg_level_{k}": level for k, level in enumerate((1.0979641, 1.056441, 0.912392, 0.798588))}
    lines = blocks.block_deck(env, "pass_ac", levels).splitlines()
    assert lines[3:7] == [".param pg_level_0 = 1.097964", ".param pg_level_1 = 1.056441",
                          ".param pg_level_2 = 0.912392", ".param pg_level_3 = 0.798588"]


def test_pass_ac_deck_takes_one_level_for_each_load():
    text = (blocks.BENCHES / "block_pass_ac.sp").read_text()
    named = sorted(set(re.findall(r"\{(pg_level_\d+)\}", text)))
    assert named == [f"pg_level_{k}" for k in range(len(blocks.GM_LOADS))]


@pytest.mark.parametrize("case", ["missing", "empty", "no title", "unused level", "garbled level"])
def test_block_deck_refuses(tmp_path, monkeypatch, case):
    monkeypatch.setattr(blocks, "BENCHES", tmp_path)
    levels = None
    if case == "empty":
        (tmp_path / "block_pass_ac.sp").write_text("")
    elif case == "no title":
        (tmp_path / "block_pass_ac.sp").write_text("* no title\nvhold pg 0 dc {pg_level_0}\n.end\n")
    elif case != "missing":
        (tmp_path / "block_pass_ac.sp").write_text("title\nvhold pg 0 dc {pg_level_0}\n.end\n")
        levels = {"pg_level_0": 1.0, "pg_level_1": 0.9} if case == "unused level" else {"pg_level_0": "x"}
    with pytest.raises(BenchError):
        blocks.block_deck(environment(tmp_path), "pass_ac", levels)


def fake_ngspice(printed, records=None):
    # writes the given records into the run folder and returns the printed figures
    def run(folder, name, text):
        assert text.splitlines()[1] == f".include {folder / 'header.spice'}"
        for record, content in (records or {}).items():
            (folder / record).write_text(content)
        return "".join(f"{key} = {value}\n" for key, value in printed.items())
    return run


def test_divider_from_its_bench(tmp_path, monkeypatch):
    printed = {"divider_vout": 1.4, "divider_fb": 1.0, "divider_current": 4.99892e-06}
    monkeypatch.setattr(blocks, "run_ngspice", fake_ngspice(printed))
    found = blocks.measure_divider(environment(tmp_path))
    assert found["ratio"] == pytest.approx(1.0 / 1.4)
    assert found["r_div"] == pytest.approx(1.4 / 4.99892e-06)


def test_missing_printed_value_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_ngspice", fake_ngspice({"divider_vout": 1.4, "divider_fb": 1.0}))
    with pytest.raises(BenchError, match="divider_current"):
        blocks.measure_divider(environment(tmp_path))


def enb_text(delay=300e-9):
    lines = [" time eni_level enb_level"]
    lines += [f" {time:.6e} {eni:.6e} {enb:.6e}" for time, eni, enb in zip(*enb_record(delay))]
    return "\n".join(lines) + "\n"


ENABLE_PRINTED = {"clamp_drop": 0.5, "clamp_current": 0.000269616, "discharge_level": 1.4,
                  "discharge_current": 0.000814531}


def test_enable_from_its_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_ngspice", fake_ngspice(ENABLE_PRINTED, {"block_enable_enb.txt": enb_text()}))
    found = blocks.measure_enable(environment(tmp_path), VIN)
    assert found["g_clamp"] == pytest.approx(0.000269616 / 0.5)
    assert found["r_dis"] == pytest.approx(1.4 / 0.000814531)
    assert found["t_enb"] == pytest.approx(300e-9, abs=3e-9)


def test_enable_refuses_a_stale_record(tmp_path, monkeypatch):
    # a record left by an earlier run is removed, so a run that writes none fails
    (tmp_path / "block_enable_enb.txt").write_text(enb_text())
    monkeypatch.setattr(blocks, "run_ngspice", fake_ngspice(ENABLE_PRINTED))
    with pytest.raises(BenchError, match="not written"):
        blocks.measure_enable(environment(tmp_path), VIN)


def write_pass_record(folder, vout, vsd_step=0.1, label=None):
    pg = np.arange(0.0, VIN + 1e-9, vsd_step)
    current = 1e-3 * (VIN - pg) * (VIN - vout)
    vouts = np.full(len(pg), vout) if np.ndim(vout) == 0 else vout
    lines = [" v-sweep pass_current vout_level"]
    lines += [f" {a:.10e} {b:.10e} {c:.10e}" for a, b, c in zip(pg, current, vouts)]
    name = label or f"{float(np.max(vouts)):.2f}"
    (folder / f"block_pass_{name}.txt").write_text("\n".join(lines) + "\n")


def test_pass_records_highest_vout_first(tmp_path):
    for vout in (0.60, 1.40, 1.00):
        write_pass_record(tmp_path, vout)
    sweeps = blocks.pass_records(tmp_path, VIN)
    assert [sweep[1][0] for sweep in sweeps] == pytest.approx([0.40, 0.80, 1.20])
    vsg, vsd, current = sweeps[0]
    assert vsg[0] == pytest.approx(0.0) and vsg[-1] == pytest.approx(VIN)
    assert current[-1] == pytest.approx(1e-3 * VIN * 0.40)


@pytest.mark.parametrize("case", ["one record", "no target", "vout moves", "vout above vin", "no vout column"])
def test_pass_records_refuse(tmp_path, case):
    write_pass_record(tmp_path, 1.40)
    if case == "no target":
        (tmp_path / "block_pass_1.40.txt").unlink()
        write_pass_record(tmp_path, 1.20)
        write_pass_record(tmp_path, 1.00)
    elif case == "vout moves":
        write_pass_record(tmp_path, np.linspace(1.0, 1.2, 19))
    elif case == "vout above vin":
        write_pass_record(tmp_path, 1.90)
    elif case == "no vout column":
        (tmp_path / "block_pass_1.00.txt").write_text(" v-sweep pass_current\n 0 1\n 1 2\n 2 3\n")
    with pytest.raises(BenchError):
        blocks.pass_records(tmp_path, VIN)
