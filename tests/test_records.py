# ---------------------------------------------------------------------------
# test_records.py   schedule and known-answer tests of the duty-cycle records
# ---------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
import pytest

from vilmo import records
from vilmo.budget import BenchError
from vilmo.measure import MeasurementError
from vilmo.records import (Cycle, asleep_level, cycle_figures, deck, distribution, document,
                           enable_points, load_points, load_record, schedule, settled_error, step_figures,
                           summary, timeline, wake_figures, window)

CASES = Path(__file__).resolve().parent / "cases"

# ---------------------------------------------------------------------------
# Synthetic regulator
# ---------------------------------------------------------------------------
VIN            = 1.8
FINAL          = 1.393     # V, 0.5% below the target
DELAY          = 0.3e-6    # s from EN rising to VOUT moving
TAU_WAKE       = 0.4e-6
TAU_DISCHARGE  = 1.5e-6
DIP            = 0.120     # V, after every rising load edge
BUMP           = 0.050     # V, after every falling load edge
DENSE          = 2         # ns, samples while awake
SPARSE         = 100       # ns, samples while asleep


def triangle(time, edge):
    # 0 until 50 ns after the edge, 1 at 300 ns, 0 again from 1000 ns
    return np.interp(time, [edge + 50e-9, edge + 300e-9, edge + 1000e-9], [0.0, 1.0, 0.0], left=0.0, right=0.0)


def synthetic_record(cycles, times, start_level=0.0, ringing=0.0):
    # sample grid in whole nanoseconds, with every scheduled instant on it
    nanoseconds = [np.arange(0, round(times[0].rise * 1e9), SPARSE)]
    for moments in times:
        rise, fall, end = (round(moment * 1e9) for moment in (moments.rise, moments.fall, moments.end))
        nanoseconds += [np.arange(rise, fall + 1000, DENSE), np.arange(fall, end + 1, SPARSE),
                        [rise, rise + 1, fall, fall + 1, end]]
        nanoseconds += [round(edge * 1e9) + np.array([0, 50, 100, 300, 1000]) for edge in moments.edges]
    time = np.unique(np.concatenate(nanoseconds)) * 1e-9

    vout = np.full_like(time, start_level)
    level = start_level
    for cycle, moments in zip(cycles, times):
        awake = (time >= moments.rise) & (time < moments.fall)
        elapsed = np.clip(time[awake] - moments.rise - DELAY, 0.0, None)
        vout[awake] = FINAL - (FINAL - level) * np.exp(-elapsed / TAU_WAKE)
        vout[awake] += ringing * np.sin(2 * np.pi * 1e6 * time[awake])
        for edge, before, after in zip(moments.edges, cycle.loads, cycle.loads[1:]):
            vout += (-DIP if after > before else BUMP) * triangle(time, edge)
        asleep = (time >= moments.fall) & (time <= moments.end)
        vout[asleep] = FINAL * np.exp(-(time[asleep] - moments.fall) / TAU_DISCHARGE)
        level = FINAL * math.exp(-cycle.sleep / TAU_DISCHARGE)

    enable = np.array([(moment, VIN if value == "{vdd}" else 0.0) for moment, value in enable_points(times)])
    load = np.array(load_points(cycles, times))
    return records.Record(time, np.full_like(time, VIN), VIN - np.interp(time, *enable.T), vout,
                          np.interp(time, *load.T))


def expected_wake(level):
    # EN crosses VIN/2 half-way through its 1 ns edge
    return DELAY + TAU_WAKE * math.log((FINAL - level) / (0.01 * FINAL)) - 0.5e-9


def expected_settle(excursion):
    # back inside 1% on the falling side of the triangle, timed from 2% into the edge
    return 1000e-9 - 700e-9 * 0.01 * FINAL / excursion - 2e-9


ONE_CYCLE = Cycle(loads=(1e-3, 5e-3, 0.5e-3), holds=(10e-6, 10e-6, 10e-6), sleep=20e-6)


def one_cycle(start_level=0.0, ringing=0.0, cycle=ONE_CYCLE):
    times = timeline([cycle])
    return synthetic_record([cycle], times, start_level, ringing), times[0]


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

def test_schedule_repeats_with_its_seed():
    assert schedule(300, 11) == schedule(300, 11)
    assert schedule(300, 11) != schedule(300, 12)
    assert schedule(300, 11)[:50] == schedule(50, 11)


def test_schedule_stays_in_range():
    drawn = schedule(2000, 5)
    loads = np.concatenate([cycle.loads for cycle in drawn])
    steps = np.concatenate([np.abs(np.diff(cycle.loads)) for cycle in drawn])
    holds = np.concatenate([cycle.holds for cycle in drawn])
    sleeps = np.array([cycle.sleep for cycle in drawn])

    assert loads.min() >= 0.1e-3 and loads.max() <= 5e-3
    assert loads.min() < 0.15e-3 and loads.max() > 4.95e-3
    assert steps.min() >= 0.1e-3 - 1e-12
    assert {len(cycle.loads) - 1 for cycle in drawn} == {1, 2, 3}
    assert holds.min() >= 8e-6 and holds.max() <= 16e-6
    assert sleeps.min() >= 0.1e-6 and sleeps.max() <= 1e-3

    # log-uniform: a quarter of the sleeps in each decade pair
    assert np.mean(sleeps < 1e-6) == pytest.approx(0.25, abs=0.04)
    assert np.mean(sleeps < 10e-6) == pytest.approx(0.50, abs=0.04)
    assert np.mean(sleeps < 100e-6) == pytest.approx(0.75, abs=0.04)


def test_stimulus_edges():
    drawn = schedule(40, 2)
    times = timeline(drawn)
    loads = load_points(drawn, times)
    enables = enable_points(times)
    for points in (loads, enables):
        assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))

    # every load step is a 100 ns ramp between the scheduled levels
    moments = {round(moment * 1e9): value for moment, value in loads}
    for cycle, cycle_times in zip(drawn, times):
        assert len(cycle_times.edges) == len(cycle.loads) - 1
        for edge, before, after in zip(cycle_times.edges, cycle.loads, cycle.loads[1:]):
            assert moments[round(edge * 1e9)] == before
            assert moments[round(edge * 1e9) + 100] == after
        assert cycle_times.fall - cycle_times.rise == pytest.approx(sum(cycle.holds), abs=1e-15)
        assert cycle_times.end - cycle_times.fall == pytest.approx(cycle.sleep, abs=1e-15)

    # the next wake-up load is set while EN is low
    for number, (cycle, cycle_times) in enumerate(zip(drawn[:-1], times)):
        changes = [moment for moment, value in loads if cycle_times.fall < moment < cycle_times.end]
        assert len(changes) == 2
        assert np.interp(times[number + 1].rise, *np.array(loads).T) == drawn[number + 1].loads[0]

    # EN drive edges of 1 ns
    for moments in times:
        assert (moments.rise + 1e-9, "0") in enables and (moments.fall + 1e-9, "{vdd}") in enables


def test_deck_text(tmp_path):
    drawn = schedule(3, 1)
    text = deck("records_000", tmp_path / "header.spice", None, drawn, timeline(drawn), 0)
    lines = text.splitlines()
    assert lines[0].startswith("VILMO model duty-cycle record")
    assert "generated" in lines[1]
    assert ".model vilmo_model vilmo_va" in lines
    assert "set num_threads=1" in lines
    assert any(line.startswith("pre_osdi ") and line.endswith("vilmo.osdi") for line in lines)
    assert "wrdata records_000.txt vin ven vout iload" in lines
    tran = next(line for line in lines if line.startswith("tran ")).split()
    assert float(tran[2]) == pytest.approx(timeline(drawn)[-1].end, rel=1e-9)
    assert float(tran[4]) == records.MAX_STEP

    card = tmp_path / "vilmo_model.lib"
    card.write_text("* fitted at tt\n.model vilmo_model vilmo_va (\n+ i_tail = 2.4e-06\n+ )\n")
    assert f".include {card}" in deck("records_000", tmp_path / "h", card, drawn, timeline(drawn), 0)
    card.write_text("* no card here\n")
    with pytest.raises(BenchError, match="no .model vilmo_model"):
        deck("records_000", tmp_path / "h", card, drawn, timeline(drawn), 0)


# ---------------------------------------------------------------------------
# Figures of one cycle
# ---------------------------------------------------------------------------

def test_wake_from_a_discharged_domain():
    record, moments = one_cycle()
    wake = wake_figures(record, moments.rise, moments.edges[0])
    assert wake.start == pytest.approx(moments.rise + 0.5e-9, abs=1e-13)
    assert wake.seconds == pytest.approx(expected_wake(0.0), abs=2e-9)
    assert wake.seconds == pytest.approx(2.1416e-6, abs=1e-9)
    assert wake.vout_start == pytest.approx(0.0, abs=1e-12)
    assert wake.final == pytest.approx(FINAL, abs=1e-9)


def test_rewake_from_a_partly_charged_domain():
    record, moments = one_cycle(start_level=0.7)
    wake = wake_figures(record, moments.rise, moments.edges[0])
    assert wake.seconds == pytest.approx(expected_wake(0.7), abs=2e-9)
    assert wake.vout_start == pytest.approx(0.7, abs=1e-12)

    result = cycle_figures(record, ONE_CYCLE, moments, 0)
    figures = summary([result])
    assert figures["wake"] == {"count": 0}
    assert figures["rewake"]["count"] == 1
    assert figures["rewake"]["max"] == pytest.approx(expected_wake(0.7) * 1e6, abs=2e-3)


def test_step_undershoot_and_overshoot():
    record, moments = one_cycle()
    rising = step_figures(record, moments.edges[0], moments.edges[1], True)
    falling = step_figures(record, moments.edges[1], moments.fall, False)
    assert rising.rising and not falling.rising
    assert rising.excursion == pytest.approx(DIP, abs=1e-9)
    assert falling.excursion == pytest.approx(BUMP, abs=1e-9)
    assert rising.settle == pytest.approx(expected_settle(DIP), abs=1e-10)
    assert falling.settle == pytest.approx(expected_settle(BUMP), abs=1e-10)


def test_step_refuses_an_edge_against_the_schedule():
    record, moments = one_cycle()
    with pytest.raises(MeasurementError, match="wrong way"):
        step_figures(record, moments.edges[0], moments.edges[1], False)
    flat = record._replace(iload=np.full_like(record.time, 1e-3))
    with pytest.raises(MeasurementError, match="constant"):
        step_figures(flat, moments.edges[0], moments.edges[1], True)


def test_settled_error_keeps_its_sign():
    record, moments = one_cycle()
    # the wake-up leaves 8 ppm of its step at the start of the window
    assert settled_error(record, moments.rise + 5e-6, moments.edges[0]) == pytest.approx(-0.5, abs=1e-3)

    # a bump 4 us after the edge is ahead of the window, one 6 us after it is inside
    early = record._replace(vout=record.vout + 0.05 * triangle(record.time, moments.edges[0] + 3.5e-6))
    late = record._replace(vout=record.vout + 0.05 * triangle(record.time, moments.edges[0] + 5.5e-6))
    start = moments.edges[0] + 5e-6
    assert settled_error(early, start, moments.edges[1]) == pytest.approx(-0.5, abs=1e-6)
    assert settled_error(late, start, moments.edges[1]) == pytest.approx(100 * (FINAL + 0.05 - 1.4) / 1.4, abs=1e-6)


def test_asleep_level():
    record, moments = one_cycle()
    level = asleep_level(record, moments.fall + 10e-6, moments.end)
    assert level == pytest.approx(FINAL * math.exp(-10e-6 / TAU_DISCHARGE), rel=1e-9)
    assert level * 1e3 == pytest.approx(1.773, abs=1e-3)


def test_whole_cycle():
    record, moments = one_cycle()
    result = cycle_figures(record, ONE_CYCLE, moments, 7)
    assert result.failures == []
    figures = summary([result])
    assert figures["settled_error_pct"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["undershoot_mv"] == pytest.approx(DIP * 1e3, abs=1e-6)
    assert figures["overshoot_mv"] == pytest.approx(BUMP * 1e3, abs=1e-6)
    assert figures["asleep_vout_mv"] == pytest.approx(FINAL * math.exp(-10 / 1.5) * 1e3, rel=1e-9)
    assert figures["wake"]["count"] == 1 and figures["edges"] == 2


def test_cycle_that_never_settles_fails():
    # 10 mV of ringing is wider than the 0.25% that a held value allows
    record, moments = one_cycle(ringing=0.010)
    result = cycle_figures(record, ONE_CYCLE, moments, 3)
    assert result.wake is None
    assert any(failure.startswith("wake-up:") and "does not settle" in failure for failure in result.failures)
    assert summary([result])["wake"] == {"count": 0}


def test_short_sleep_is_not_judged_asleep():
    cycle = ONE_CYCLE._replace(sleep=2e-6)
    record, moments = one_cycle(cycle=cycle)
    assert cycle_figures(record, cycle, moments, 0).asleep is None


def test_distribution():
    spread = distribution(np.arange(1, 101) * 1e-6)
    assert spread["count"] == 100
    assert spread["min"] == pytest.approx(1.0) and spread["max"] == pytest.approx(100.0)
    assert spread["median"] == pytest.approx(50.5)
    assert spread["p90"] == pytest.approx(90.1)
    assert spread["p99"] == pytest.approx(99.01)
    assert spread["over_5us"] == 95
    assert distribution([]) == {"count": 0}


# ---------------------------------------------------------------------------
# Records that cannot be judged
# ---------------------------------------------------------------------------

def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="missing column iload"):
        load_record(CASES / "records_no_iload.txt")


def test_garbled_record_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        load_record(CASES / "records_garbled.txt")


def test_short_record_fails():
    record, moments = one_cycle()
    with pytest.raises(MeasurementError, match="before the schedule"):
        records.check_record(window(record, 0.0, moments.fall), moments.end)


# ---------------------------------------------------------------------------
# Runs with ngspice replaced
# ---------------------------------------------------------------------------

def write_record(path, record):
    header = " " + "".join(f"{name:<16}" for name in records.COLUMNS)
    np.savetxt(path, np.column_stack(record), fmt="% .10e", header=header, comments="")


@pytest.fixture
def header(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "check_model", lambda: None)
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    return path


def run_arguments(header, folder, cycles=4, chunk=2, seed=3):
    return ["run", "--header", str(header), "--corner", "tt", "--cycles", str(cycles), "--seed", str(seed),
            "--folder", str(folder), "--chunk", str(chunk)]


def figures_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_run_on_synthetic_records(header, tmp_path, monkeypatch, capsys):
    drawn = schedule(4, 3)

    def fake_ngspice(folder, name, text):
        first = 2 * int(name.split("_")[1])
        part = drawn[first:first + 2]
        record = synthetic_record(part, timeline(part))
        write_record(folder / f"{name}.txt", record)
        return f"points = {record.time.size}\n"

    monkeypatch.setattr(records, "run_ngspice", fake_ngspice)
    folder = tmp_path / "run"
    assert records.main(run_arguments(header, folder)) == 0
    figures = figures_of(capsys.readouterr().out)

    # expected wake-ups: each deck starts discharged, its second cycle follows a drawn sleep
    levels = [0.0, FINAL * math.exp(-drawn[0].sleep / TAU_DISCHARGE),
              0.0, FINAL * math.exp(-drawn[2].sleep / TAU_DISCHARGE)]
    seconds = [expected_wake(level) for level in levels]
    rising = any(after > before for cycle in drawn for before, after in zip(cycle.loads, cycle.loads[1:]))
    falling = any(after < before for cycle in drawn for before, after in zip(cycle.loads, cycle.loads[1:]))
    assert rising and falling

    assert figures["cycles"] == 4 and figures["failed_cycles"] == 0
    assert figures["undershoot_mv"] == pytest.approx(DIP * 1e3, abs=1e-5)
    assert figures["overshoot_mv"] == pytest.approx(BUMP * 1e3, abs=1e-5)
    assert figures["settled_error_pct"] == pytest.approx(-0.5, abs=1e-3)
    partly = [second for second, level in zip(seconds, levels) if level > 0.035]
    full = [second for second, level in zip(seconds, levels) if level <= 0.035]
    assert figures["wake_count"] == len(full) and figures.get("rewake_count") == len(partly)
    assert figures["wake_us_max"] == pytest.approx(max(full) * 1e6, abs=2e-3)

    results = json.loads((folder / "records.json").read_text())
    assert results["failures"] == [] and results["decks"] == 2
    assert results["card_origin"].startswith("default parameters")
    assert len((folder / "cycles.csv").read_text().splitlines()) == 5


def test_run_counts_a_failed_deck(header, tmp_path, monkeypatch, capsys):
    def fake_ngspice(folder, name, text):
        raise BenchError(f"{name}.sp failed (timestep too small), see {name}.log")

    monkeypatch.setattr(records, "run_ngspice", fake_ngspice)
    folder = tmp_path / "run"
    assert records.main(run_arguments(header, folder)) == 1
    output = capsys.readouterr()
    assert "timestep too small" in output.err
    figures = figures_of(output.out)
    assert figures["failed_cycles"] == 4
    assert "undershoot_mv" not in figures and figures["wake_count"] == 0

    results = json.loads((folder / "records.json").read_text())
    assert [failure["cycles"] for failure in results["failures"]] == [[0, 1], [2, 3]]


def test_run_counts_a_record_without_a_column(header, tmp_path, monkeypatch, capsys):
    def fake_ngspice(folder, name, text):
        (folder / f"{name}.txt").write_text((CASES / "records_no_iload.txt").read_text())
        return "points = 5\n"

    monkeypatch.setattr(records, "run_ngspice", fake_ngspice)
    assert records.main(run_arguments(header, tmp_path / "run", cycles=3)) == 1
    assert "missing column iload" in capsys.readouterr().err


def test_document_lists_failures(header, tmp_path, monkeypatch, capsys):
    def fake_ngspice(folder, name, text):
        raise BenchError(f"{name}.sp failed (no convergence), see {name}.log")

    monkeypatch.setattr(records, "run_ngspice", fake_ngspice)
    records.main(run_arguments(header, tmp_path / "tt"))
    text, failed = document([tmp_path / "tt", tmp_path / "absent"], "make records", "abc1234")
    assert failed
    assert "not from transistors" in text and "`make records` on commit abc1234." in text
    assert "## 2 tt" in text and "| Cycles, failed | 4, 4 |" in text
    assert "| tt | 0 to 1 | records_000.sp failed (no convergence), see records_000.log |" in text
    assert "absent | all | no results" in text


def test_run_counts_a_deck_that_warns(header, tmp_path, monkeypatch, capsys):
    # a parameter the model does not declare is dropped with a warning only
    def fake_ngspice(folder, name, text):
        return ("Warning: Model issue on line 5 :\n  .model vilmo_model vilmo_va (i_tial=2e-6) ...\n"
                "unrecognized parameter (i_tial) - ignored\npoints = 5\n")

    monkeypatch.setattr(records, "run_ngspice", fake_ngspice)
    assert records.main(run_arguments(header, tmp_path / "run", cycles=2)) == 1
    assert "unrecognized parameter (i_tial)" in capsys.readouterr().err


def test_document_gives_one_row_to_a_cycle(header, tmp_path, monkeypatch):
    drawn = schedule(2, 3)

    def fake_ngspice(folder, name, text):
        record = synthetic_record(drawn, timeline(drawn), ringing=0.010)
        write_record(folder / f"{name}.txt", record)
        return f"points = {record.time.size}\n"

    monkeypatch.setattr(records, "run_ngspice", fake_ngspice)
    assert records.main(run_arguments(header, tmp_path / "tt", cycles=2, chunk=2)) == 1
    text, failed = document([tmp_path / "tt"], "test")
    rows = [line for line in text.splitlines() if line.startswith("| tt |")]
    assert failed and [row.split(" | ")[1] for row in rows] == ["0", "1"]
    assert all("does not settle" in row and "more)" in row for row in rows)


def test_run_counts_a_deck_stopped_by_its_point_limit(header, tmp_path, monkeypatch, capsys):
    def fake_ngspice(folder, name, text):
        assert f"stop after {2 * records.POINT_LIMIT}" in text.splitlines()
        return "1 : condition met: stop  after 20000\ndoAnalyses: pause requested\ntran simulation interrupted\n"

    monkeypatch.setattr(records, "run_ngspice", fake_ngspice)
    assert records.main(run_arguments(header, tmp_path / "run", cycles=2)) == 1
    assert f"limit of {2 * records.POINT_LIMIT} time points" in capsys.readouterr().err
