# ---------------------------------------------------------------------------
# test_knees.py   knee finder, device roles and sweep records
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from vilmo import budget, knees

CASES = Path(__file__).resolve().parent / "cases"
CELLS = (CASES / "knees_cells.spice").read_text()
NFET = "sky130_fd_pr__nfet_01v8"

# offsets in % of VREF, 0.01% apart as the 0.1 mV steps of the bench
OFFSET = np.round(np.arange(-600, 301) * 0.01, 6)


def ramp(start, slope):
    # zero up to start, then rising away from balance by slope in A per %
    return slope * np.maximum(0.0, np.sign(start) * (OFFSET - start))


# ---------------------------------------------------------------------------
# Knee finder
# ---------------------------------------------------------------------------

def test_knees_of_known_ramps():
    boost = ramp(-0.5, 1e-6)
    detector = ramp(0.8, 0.5e-6)
    assert knees.knee(OFFSET, boost, -1) == pytest.approx(-0.75, abs=1e-9)
    assert knees.knee(OFFSET, detector, +1) == pytest.approx(1.30, abs=1e-9)
    assert knees.knee(OFFSET, boost, -1, threshold=0.5e-6) == pytest.approx(-1.0, abs=1e-9)


def test_knee_between_points_and_off_balance_grid():
    shifted = OFFSET + 0.004
    current = 1e-6 * np.maximum(0.0, -0.5 - shifted) + 0.05e-6
    assert knees.knee(shifted, current, -1) == pytest.approx(-0.7, abs=1e-9)
    assert knees.balance_value(shifted, current) == pytest.approx(0.05e-6, rel=1e-9)


def test_knee_looks_on_its_own_side():
    with pytest.raises(budget.BenchError, match="never reaches"):
        knees.knee(OFFSET, ramp(-0.5, 1e-6), +1, stage="fine")
    with pytest.raises(budget.BenchError, match="never reaches"):
        knees.knee(OFFSET, ramp(0.8, 1e-6), -1, stage="detector")


def test_first_crossing_from_balance_in_either_order():
    # a bump near balance and a larger ramp further out, on each side
    bump = lambda centre: 0.5e-6 * np.maximum(0.0, 1.0 - np.abs(OFFSET - centre) / 0.2)
    boost = bump(-1.0) + ramp(-4.0, 2e-6)
    detector = bump(1.0) + ramp(2.0, 2e-6)
    for order in (slice(None), slice(None, None, -1)):
        assert knees.knee(OFFSET[order], boost[order], -1) == pytest.approx(-0.9, abs=1e-9)
        assert knees.knee(OFFSET[order], detector[order], +1) == pytest.approx(0.9, abs=1e-9)
    assert knees.knee(OFFSET, ramp(-4.0, 2e-6), -1) == pytest.approx(-4.125, abs=1e-9)


def test_stage_on_at_balance_fails():
    with pytest.raises(budget.BenchError, match="already carries 0.3 uA at balance"):
        knees.knee(OFFSET, np.full(OFFSET.size, 0.3e-6), -1, stage="fine")


def test_stage_on_at_balance_has_its_knee_behind_it():
    sink = 1e-6 * np.maximum(0.0, OFFSET + 0.5)
    boost = 1e-6 * np.maximum(0.0, 0.4 - OFFSET)
    for order in (slice(None), slice(None, None, -1)):
        assert knees.knee(OFFSET[order], sink[order], +1) == pytest.approx(-0.25, abs=1e-9)
        assert knees.knee(OFFSET[order], boost[order], -1) == pytest.approx(0.15, abs=1e-9)


def test_broken_sweeps_fail():
    current = ramp(-0.5, 1e-6)
    with pytest.raises(budget.BenchError, match="not finite"):
        knees.knee(OFFSET, np.where(OFFSET < -3.0, np.nan, current), -1)
    with pytest.raises(budget.BenchError, match="straddle balance"):
        knees.knee(OFFSET[OFFSET < 0.0], current[OFFSET < 0.0], -1)
    with pytest.raises(budget.BenchError, match="repeats"):
        knees.knee(np.concatenate([OFFSET, [-1.0]]), np.concatenate([current, [0.0]]), -1)
    with pytest.raises(budget.BenchError, match="shape"):
        knees.knee(OFFSET, current[1:], -1)


def test_offsets_from_fb_and_vref():
    vref = np.full(OFFSET.size, 1.002)
    assert knees.sweep_offsets(vref * (1.0 + OFFSET / 100.0), vref) == pytest.approx(OFFSET, abs=1e-9)
    with pytest.raises(budget.BenchError, match="covers"):
        knees.sweep_offsets(1.0 + OFFSET[OFFSET > -3.0] / 100.0, np.ones(np.sum(OFFSET > -3.0)))


# ---------------------------------------------------------------------------
# Roles and records
# ---------------------------------------------------------------------------

def test_roles_sum_their_groups():
    vector = lambda name: f"@m.xea.{name}.m{NFET}[id]"
    found = {role: knees.role_devices(CELLS, role) for role in knees.ROLES}
    assert found == {"fine": [vector("xm54_0"), vector("xm55_0")], "coarse": [vector("xm17_0")],
                     "detector": [vector("xm22_0")], "sink": [vector("xm5_0"), vector("xm47_0")]}
    columns = {vector("xm54_0"): np.array([1e-6, 0.0]), vector("xm55_0"): np.array([3e-6, 0.5e-6])}
    assert knees.role_current(columns, found["fine"]) == pytest.approx([4e-6, 0.5e-6])


def test_missing_role_fails():
    with pytest.raises(budget.BenchError, match="no coarse device"):
        knees.role_devices(CELLS.replace("XM17_0 VSS cbg tail", "XM17_0 VSS cbg ctail"), "coarse")
    with pytest.raises(budget.BenchError, match="no subcircuit vilmo_ea"):
        knees.role_devices(CELLS.replace("vilmo_ea", "vilmo_amp"), "fine")


def test_loop_balance_where_pg_current_turns():
    # PG current of 0.3 uA per 0.1% of offset, zero at +0.25%, in both orders
    offset = np.linspace(-6.0, 3.0, 91)
    current = 3e-6 * (offset - 0.25)
    assert knees.loop_balance(offset, current) == pytest.approx(0.25, abs=1e-9)
    assert knees.loop_balance(offset[::-1], -current[::-1]) == pytest.approx(0.25, abs=1e-9)
    assert knees.loop_balance(offset, 3e-6 * (offset + 0.5)) == pytest.approx(-0.5, abs=1e-9)


def test_loop_balance_refuses_no_turn_or_far_turn():
    offset = np.linspace(-6.0, 3.0, 91)
    with pytest.raises(budget.BenchError, match="changes sign 0 times"):
        knees.loop_balance(offset, 1e-6 + 0.0 * offset)
    with pytest.raises(budget.BenchError, match="changes sign 2 times"):
        knees.loop_balance(offset, (offset - 1.0) * (offset + 1.0))
    with pytest.raises(budget.BenchError, match="more than"):
        knees.loop_balance(offset, offset + 2.5)


def test_sweep_records():
    fine, coarse = (f"@m.xea.{name}.m{NFET}[id]" for name in ("xm54_0", "xm17_0"))
    columns = knees.read_sweep(CASES / "knees_sweep.txt", [fine, coarse])
    assert columns["fb"] == pytest.approx([0.94, 0.9401, 0.9402])
    assert columns[coarse][1] == pytest.approx(4.951e-6)
    assert columns["pg_current"][2] == pytest.approx(-3.08e-6)
    with pytest.raises(budget.BenchError, match="missing column"):
        knees.read_sweep(CASES / "knees_sweep.txt", [fine.replace("xm54_0", "xm55_0")])
    with pytest.raises(budget.BenchError, match="not a number"):
        knees.read_sweep(CASES / "knees_garbled.txt", [fine])
    with pytest.raises(budget.BenchError, match="no such file"):
        knees.read_sweep(CASES / "knees_absent.txt", [fine])


def test_deck_saves_and_writes_the_roles(tmp_path):
    env = budget.Environment(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    vectors = [f"@m.xea.xm54_0.m{NFET}[id]", f"@m.xea.xm5_0.m{NFET}[id]"]
    deck = knees.knee_deck(env, vectors).splitlines()
    assert deck[0] == knees.DECK.read_text().splitlines()[0]
    assert deck[1:3] == [f".include {env.header}", f".include {env.netlist}"]
    assert f".include {knees.ROOT / 'benches' / 'fixture.spice'}" in deck
    assert f"save fb vref vpg#branch {' '.join(vectors)}" in deck
    assert f"wrdata {knees.RECORD} fb vref pg_current {' '.join(vectors)}" in deck
    assert deck.index(f"save fb vref vpg#branch {' '.join(vectors)}") < next(
        k for k, line in enumerate(deck) if line.startswith("dc vfb"))


def test_bench_needs_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert knees.main(["bench"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
