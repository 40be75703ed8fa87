# ---------------------------------------------------------------------------
# records.py   long duty-cycle records on the behavioural model
# ---------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple, Optional

import numpy as np

from vilmo.budget import BenchError, printed_values, run_ngspice
from vilmo.measure import MeasurementError, edge_excursions, enable_time, held_value, read_columns, settling_time

ROOT    = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.spice"
SOURCE  = ROOT / "model" / "vilmo.va"
OSDI    = ROOT / "build" / "model" / "vilmo.osdi"
COLUMNS = ["time", "vin", "ven", "vout", "iload"]
IGNORED = re.compile(r"unrecognized parameter[^\n]*", re.IGNORECASE)
WARNING = re.compile(r"^\s*warning\b[^\n]*", re.IGNORECASE | re.MULTILINE)
STOPPED = re.compile(r"simulation interrupted", re.IGNORECASE)

# ---------------------------------------------------------------------------
# Schedule and judgement
# ---------------------------------------------------------------------------
TARGET         = 1.40      # V
TARGET_WINDOW  = 0.10      # settled VOUT against TARGET before a cycle counts
LOAD_MIN       = 0.1e-3    # A
LOAD_MAX       = 5e-3      # A
STEP_MIN       = 0.1e-3    # A, smallest change of a load step
STEPS_MAX      = 3         # load steps in one cycle
HOLD_MIN       = 8e-6      # s, each load level, the wake-up load included
HOLD_MAX       = 16e-6     # s
SLEEP_MIN      = 0.1e-6    # s
SLEEP_MAX      = 1e-3      # s
EDGE_TIME      = 100e-9    # s, load edges
EN_EDGE        = 1e-9      # s, edges of the EN drive
LEAD_IN        = 20e-6     # s asleep ahead of the first wake-up of a deck
GRID           = 1e-9      # s, schedule times are whole multiples
SETTLE_DELAY   = 5e-6      # s from a wake-up or load edge to its error window
ASLEEP_DELAY   = 10e-6     # s from EN falling to the asleep window
DISCHARGED     = 35e-3     # V, at EN rising, else the wake-up is a re-wake
WAKE_LIMIT     = 5e-6      # s
EN_MARGIN      = 50e-9     # s of record ahead of a scheduled EN rise
EDGE_MARGIN    = 0.5e-6    # s of record ahead of a scheduled load edge

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
CHUNK_CYCLES   = 100       # cycles in one deck
PARALLEL       = 2         # decks at once
PRINT_STEP     = 10e-9     # s, tran step, sets the first time step only
MAX_STEP       = 0.5e-6    # s, keeps two samples in every 1 us hold window
RELTOL         = 1e-4
POINT_LIMIT    = 10000     # time points per cycle, ten times those of a clean run
DIGITS         = 12        # of every number in a record


class Cycle(NamedTuple):
    loads: tuple
    holds: tuple
    sleep: float


class CycleTimes(NamedTuple):
    rise: float
    edges: tuple
    fall: float
    end: float


class Record(NamedTuple):
    time: np.ndarray
    vin: np.ndarray
    ven: np.ndarray
    vout: np.ndarray
    iload: np.ndarray


class Wake(NamedTuple):
    start: float
    vout_start: float
    seconds: float
    final: float


class Step(NamedTuple):
    rising: bool
    excursion: float
    settle: float


class CycleResult(NamedTuple):
    number: int
    sleep_before: Optional[float]
    wake: Optional[Wake]
    steps: list
    settled: list
    asleep: Optional[float]
    failures: list


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

def _on_grid(seconds):
    return round(seconds / GRID) * GRID


def _step_level(rng, previous):
    # Draw over the loads at least STEP_MIN away from the previous level, so
    # every step is an edge that load_edges can see.
    below = max(0.0, previous - STEP_MIN - LOAD_MIN)
    above = max(0.0, LOAD_MAX - previous - STEP_MIN)
    pick = rng.uniform(0.0, below + above)
    return LOAD_MIN + pick if pick < below else previous + STEP_MIN + (pick - below)


def schedule(cycles, seed):
    """Seeded cycles: wake-up load, load steps, hold times and the sleep after."""
    rng = np.random.default_rng(seed)
    drawn = []
    for _ in range(cycles):
        loads = [rng.uniform(LOAD_MIN, LOAD_MAX)]
        for _ in range(rng.integers(1, STEPS_MAX + 1)):
            loads.append(_step_level(rng, loads[-1]))
        holds = tuple(_on_grid(rng.uniform(HOLD_MIN, HOLD_MAX)) for _ in loads)
        sleep = _on_grid(math.exp(rng.uniform(math.log(SLEEP_MIN), math.log(SLEEP_MAX))))
        drawn.append(Cycle(tuple(float(load) for load in loads), holds, sleep))
    return drawn


def timeline(cycles, lead_in=LEAD_IN):
    """Scheduled EN rise, load edges, EN fall and end of sleep of each cycle."""
    times = []
    now = round(lead_in / GRID)
    for cycle in cycles:
        marks = [now]
        for hold in cycle.holds:
            marks.append(marks[-1] + round(hold / GRID))
        end = marks[-1] + round(cycle.sleep / GRID)
        times.append(CycleTimes(marks[0] * GRID, tuple(mark * GRID for mark in marks[1:-1]),
                                marks[-1] * GRID, end * GRID))
        now = end
    return times


def enable_points(times):
    """PWL of enb_drive, the complement of EN, as (time, value) pairs."""
    points = [(0.0, "{vdd}")]
    for moments in times:
        points += [(moments.rise, "{vdd}"), (moments.rise + EN_EDGE, "0"),
                   (moments.fall, "0"), (moments.fall + EN_EDGE, "{vdd}")]
    return points


def load_points(cycles, times):
    """PWL of load_set in A, as (time, value) pairs."""
    points = [(0.0, cycles[0].loads[0])]
    for number, (cycle, moments) in enumerate(zip(cycles, times)):
        for edge, before, after in zip(moments.edges, cycle.loads, cycle.loads[1:]):
            points += [(edge, before), (edge + EDGE_TIME, after)]

        # next wake-up load, set mid-sleep while the fixture holds the sink off
        if number + 1 < len(cycles):
            start = moments.fall + cycle.sleep / 2
            points += [(start, cycle.loads[-1]),
                       (start + min(EDGE_TIME, cycle.sleep / 4), cycles[number + 1].loads[0])]
    return points


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def _pwl(element, points):
    lines = [f"{element} pwl("]
    lines += [f"+  {moment * 1e9:.4f}n  {value if isinstance(value, str) else f'{value:.7e}'}"
              for moment, value in points]
    return lines + ["+ )"]


def card_lines(card):
    if card is None:
        return [".model vilmo_model vilmo_va"]
    text = Path(card).read_text()
    if not re.search(r"(?im)^\s*\.model\s+vilmo_model\s+vilmo_va\b", text):
        raise BenchError(f"{card} holds no .model vilmo_model vilmo_va card")
    return [f".include {Path(card).resolve()}"]


def deck(name, header, card, cycles, times, first):
    stop = times[-1].end
    lines = [f"VILMO model duty-cycle record {name}",
             f"* generated by vilmo/records.py: cycles {first} to {first + len(cycles) - 1}",
             f".include {Path(header).resolve()}",
             f".include {FIXTURE}",
             *card_lines(card),
             "nvilmo    vin  0  en  vref  ibias  vout  vilmo_model",
             # At the default reltol the solver strode through the tail of each
             # wake-up and the wake times came out 10% short. At 1e-4 they agree
             # with a 10 ns maximum step within 0.2%, at a tenth of its run time.
             f".options reltol={RELTOL:g}",
             # The first plain Newton step of the model's operating point can
             # meet a singular matrix, so it starts from gmin stepping.
             ".options noopiter",
             *_pwl("vendrive  enb_drive  0", enable_points(times)),
             *_pwl("vload_set load_set   0", load_points(cycles, times)),
             ".control",
             f"pre_osdi {OSDI}",
             "set num_threads=1",
             "save vin en vout load_set",
             f"stop after {POINT_LIMIT * len(cycles)}",
             f"tran {PRINT_STEP:g} {stop:.10g} 0 {MAX_STEP:g}",
             "let vin   = v(vin)",
             "let ven   = v(en)",
             "let vout  = v(vout)",
             "let iload = v(load_set)",
             # wrdata keeps 9 digits by default, which rounds times past 0.1 s to
             # whole nanoseconds and puts samples inside a load edge onto its start.
             f"set numdgt={DIGITS}",
             "set wr_singlescale",
             "set wr_vecnames",
             f"wrdata {name}.txt vin ven vout iload",
             "let points = length(time)",
             "print points",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def check_model():
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing, compile it with openvaf {SOURCE} -o {OSDI}")
    if SOURCE.stat().st_mtime > OSDI.stat().st_mtime:
        raise BenchError(f"{OSDI} is older than {SOURCE}, compile it again")


def header_conditions(header):
    text = Path(header).read_text()
    supply = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)", text)
    temperature = re.search(r"(?im)^\s*\.temp\s+(\S+)", text)
    if not supply:
        raise BenchError(f"{header} sets no .param vdd")
    return supply.group(1), temperature.group(1) if temperature else "27"


# ---------------------------------------------------------------------------
# Figures of one cycle
# ---------------------------------------------------------------------------

def window(record, start, end):
    inside = (record.time >= start) & (record.time <= end)
    return Record(*(column[inside] for column in record))


def wake_figures(record, rise, end, target=TARGET):
    """EN rise, VOUT as it starts and time to within 1% of the value held before end."""
    part = window(record, rise - EN_MARGIN, end)
    if part.time.size < 2:
        raise MeasurementError(f"no record of the wake-up at {rise * 1e6:.3f} us")
    start = enable_time(part.time, part.vin, part.ven)
    final = held_value(record.time, record.vout, end)
    if abs(final - target) > TARGET_WINDOW * target:
        raise MeasurementError(f"VOUT settles at {final:.4g} V after the wake-up at {rise * 1e6:.3f} us")
    seconds = settling_time(record.time, record.vout, start, end, final)

    # The wake-up load drains a partly charged domain within nanoseconds of EN,
    # so the level is taken as the drive starts, ahead of the EN crossing.
    return Wake(start, float(np.interp(rise, record.time, record.vout)), seconds, final)


def step_figures(record, edge, end, rising):
    """Excursion against VOUT before a load edge and time back to within 1%."""
    part = window(record, edge - EDGE_MARGIN, end)
    found = edge_excursions(part.time, part.vout, part.iload)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} load edges between {(edge - EDGE_MARGIN) * 1e6:.3f} "
                               f"and {end * 1e6:.3f} us, expected one")
    if found[0].rising != rising:
        raise MeasurementError(f"the load edge at {edge * 1e6:.3f} us runs the wrong way")
    final = held_value(record.time, record.vout, end)
    settle = settling_time(record.time, record.vout, found[0].start, end, final)
    return Step(rising, found[0].excursion, settle)


def settled_error(record, start, end, target=TARGET):
    """Error of VOUT against target with the largest magnitude, in percent."""
    part = window(record, start, end)
    if not part.time.size:
        raise MeasurementError(f"no sample between {start * 1e6:.3f} and {end * 1e6:.3f} us")
    error = part.vout - target
    return float(100 * error[np.argmax(np.abs(error))] / target)


def asleep_level(record, start, end):
    """Largest VOUT magnitude while asleep, in V."""
    part = window(record, start, end)
    if not part.time.size:
        raise MeasurementError(f"no sample between {start * 1e6:.3f} and {end * 1e6:.3f} us")
    return float(np.abs(part.vout).max())


def cycle_figures(record, cycle, moments, number, sleep_before=None):
    """Every figure of one cycle. A part that cannot be judged is a failure of the cycle."""
    failures = []
    events = [moments.rise, *moments.edges, moments.fall]

    def attempt(part, function, *arguments):
        try:
            return function(*arguments)
        except MeasurementError as error:
            failures.append(f"{part}: {error}")
            return None

    wake = attempt("wake-up", wake_figures, record, moments.rise, events[1])
    steps = [attempt(f"step {index + 1}", step_figures, record, edge, events[index + 2],
                     cycle.loads[index + 1] > cycle.loads[index])
             for index, edge in enumerate(moments.edges)]
    settled = [attempt("settled error", settled_error, record, start + SETTLE_DELAY, end)
               for start, end in zip(events, events[1:])]
    asleep = None
    if cycle.sleep > ASLEEP_DELAY:
        asleep = attempt("asleep", asleep_level, record, moments.fall + ASLEEP_DELAY, moments.end)
    return CycleResult(number, sleep_before, wake, [step for step in steps if step is not None],
                       [error for error in settled if error is not None], asleep, failures)


def check_record(record, stop):
    if record.time[-1] < stop - GRID:
        raise MeasurementError(f"the record ends at {record.time[-1] * 1e6:.3f} us, "
                               f"before the schedule at {stop * 1e6:.3f} us")


def load_record(path):
    columns = read_columns(path, COLUMNS)
    return Record(*(columns[name] for name in COLUMNS))


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

def distribution(seconds):
    """Spread of wake-up times in us, or only the count when there are none."""
    values = np.asarray(seconds, dtype=float) * 1e6
    if not values.size:
        return {"count": 0}
    median, p90, p99 = np.percentile(values, [50, 90, 99])
    return {"count": int(values.size), "min": float(values.min()), "median": float(median),
            "p90": float(p90), "p99": float(p99), "max": float(values.max()),
            "over_5us": int(np.count_nonzero(values > WAKE_LIMIT * 1e6))}


def _worst(values):
    return max(values, key=abs) if values else None


def summary(results):
    wakes = [result.wake for result in results if result.wake]
    steps = [step for result in results for step in result.steps]
    undershoots = [step.excursion for step in steps if step.rising]
    overshoots = [step.excursion for step in steps if not step.rising]
    asleep = [result.asleep for result in results if result.asleep is not None]
    return {"settled_error_pct": _worst([error for result in results for error in result.settled]),
            "asleep_vout_mv": max(asleep) * 1e3 if asleep else None,
            "undershoot_mv": max(undershoots) * 1e3 if undershoots else None,
            "overshoot_mv": max(overshoots) * 1e3 if overshoots else None,
            "step_settle_us": max(step.settle for step in steps) * 1e6 if steps else None,
            "edges": len(steps),
            "wake": distribution([wake.seconds for wake in wakes if wake.vout_start <= DISCHARGED]),
            "rewake": distribution([wake.seconds for wake in wakes if wake.vout_start > DISCHARGED])}


def figure_lines(results):
    figures = results["figures"]
    lines = [("cycles", results["cycles"]), ("failed_cycles", results["failed_cycles"]),
             ("simulation_s", results["simulation_s"])]
    lines += [(name, figures[name]) for name in ("settled_error_pct", "asleep_vout_mv", "undershoot_mv",
                                                 "overshoot_mv", "step_settle_us")
              if figures[name] is not None]
    for group in ("wake", "rewake"):
        spread = figures[group]
        lines.append((f"{group}_count", spread["count"]))
        if spread["count"]:
            lines += [(f"{group}_us_{key}", spread[key]) for key in ("min", "median", "p90", "p99", "max")]
            lines.append((f"{group}_over_5us", spread["over_5us"]))
    return [f"{name} = {value:.6g}" for name, value in lines]


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def simulate(folder, name, text):
    try:
        log = run_ngspice(folder, name, text)
    except (BenchError, OSError) as error:
        return None, str(error)

    # ngspice drops a card parameter that the model does not declare with no
    # more than a warning, and runs on with the default. The decks print no
    # warning at any corner, so any warning fails the deck.
    warning = IGNORED.search(log) or WARNING.search(log)
    if warning:
        return None, f"{name}.sp warns: {warning.group(0).strip()}, see {name}.log"

    # A solver that crawls is stopped by count, and wrdata still writes the part it ran.
    if STOPPED.search(log):
        limit = re.search(r"(?m)^stop after (\d+)", text)
        return None, f"{name}.sp stopped at its limit of {limit.group(1) if limit else '?'} time points"
    return printed_values(log), None


def analyse_chunk(folder, name, printed, cycles, times, first):
    record = load_record(folder / f"{name}.txt")
    if printed.get("points") != record.time.size:
        raise MeasurementError(f"{name}.txt holds {record.time.size} samples, ngspice printed "
                               f"{printed.get('points')}")
    check_record(record, times[-1].end)

    # The first cycle of a deck wakes from the lead-in, not from a drawn sleep.
    results = []
    for index, (cycle, moments) in enumerate(zip(cycles, times)):
        before = cycles[index - 1].sleep if index else None
        results.append(cycle_figures(record, cycle, moments, first + index, before))
    return results


def run(header, card, corner, cycles, seed, folder, chunk=CHUNK_CYCLES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    check_model()
    vdd, temperature = header_conditions(header)
    drawn = schedule(cycles, seed)

    # decks
    jobs = []
    for first in range(0, cycles, chunk):
        part = drawn[first:first + chunk]
        times = timeline(part)
        name = f"records_{first // chunk:03d}"
        (folder / f"{name}.txt").unlink(missing_ok=True)
        jobs.append((name, first, part, times, deck(name, header, card, part, times, first)))

    started = clock.monotonic()
    with ThreadPoolExecutor(PARALLEL) as pool:
        outcomes = list(pool.map(lambda job: simulate(folder, job[0], job[4]), jobs))
    simulation_s = clock.monotonic() - started

    # figures, one deck at a time
    results, failures = [], []
    for (name, first, part, times, _), (printed, problem) in zip(jobs, outcomes):
        if problem is None:
            try:
                results += analyse_chunk(folder, name, printed, part, times, first)
                continue
            except MeasurementError as error:
                problem = str(error)
        failures.append({"cycles": [first, first + len(part) - 1], "reason": problem})
        print(f"error: cycles {first} to {first + len(part) - 1}: {problem}", file=sys.stderr)
    for result in results:
        for reason in result.failures:
            failures.append({"cycles": [result.number, result.number], "reason": reason})
            print(f"error: cycle {result.number}: {reason}", file=sys.stderr)

    failed = set()
    for failure in failures:
        failed.update(range(failure["cycles"][0], failure["cycles"][1] + 1))
    summary_figures = summary(results)
    outcome = {"corner": corner, "header": str(Path(header).resolve()), "vdd": vdd,
               "temperature": temperature, "card": str(Path(card).resolve()) if card else None,
               "card_origin": card_origin(card), "seed": seed, "cycles": cycles,
               "decks": len(jobs), "failed_cycles": len(failed), "simulation_s": simulation_s,
               "analysis_s": clock.monotonic() - started - simulation_s,
               "figures": summary_figures, "failures": failures}
    (folder / "records.json").write_text(json.dumps(outcome, indent=1) + "\n")
    write_cycles(folder / "cycles.csv", results)
    return outcome


def _shown(path):
    # paths inside the project are given from its root
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def card_origin(card):
    if card is None:
        return "default parameters of model/vilmo.va"
    comments = [line.lstrip("* ").strip() for line in Path(card).read_text().splitlines()
                if line.startswith("*") and line.strip("* ")]
    return " ".join(comments) or f"card {Path(card).name} without a comment"


def write_cycles(path, results):
    lines = ["cycle,sleep_before_us,vout_at_wake_mv,wake_us,undershoot_mv,overshoot_mv,asleep_mv,failures"]
    for result in results:
        wake = result.wake
        under = [step.excursion for step in result.steps if step.rising]
        over = [step.excursion for step in result.steps if not step.rising]
        fields = [str(result.number),
                  f"{result.sleep_before * 1e6:.4f}" if result.sleep_before is not None else "",
                  f"{wake.vout_start * 1e3:.3f}" if wake else "",
                  f"{wake.seconds * 1e6:.4f}" if wake else "",
                  f"{max(under) * 1e3:.3f}" if under else "",
                  f"{max(over) * 1e3:.3f}" if over else "",
                  f"{result.asleep * 1e3:.4f}" if result.asleep is not None else "",
                  str(len(result.failures))]
        lines.append(",".join(fields))
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Results document
# ---------------------------------------------------------------------------

def _value(number, digits=4):
    return "none" if number is None else f"{number:.{digits}g}"


def corner_section(index, results):
    figures = results["figures"]
    rows = [("Supply, temperature", f"{results['vdd']} V, {results['temperature']} C"),
            ("Model card", _shown(results["card"]) if results["card"] else "none, default parameters"),
            ("Seed", str(results["seed"])),
            ("Cycles, failed", f"{results['cycles']}, {results['failed_cycles']}"),
            ("Load edges judged", str(figures["edges"])),
            ("Settled VOUT error, worst", f"{_value(figures['settled_error_pct'])} %"),
            ("VOUT asleep, worst", f"{_value(figures['asleep_vout_mv'], 3)} mV"),
            ("Undershoot, worst", f"{_value(figures['undershoot_mv'])} mV"),
            ("Overshoot, worst", f"{_value(figures['overshoot_mv'])} mV"),
            ("Step settling to 1%, worst", f"{_value(figures['step_settle_us'])} us"),
            ("Simulation time", f"{results['simulation_s']:.0f} s in {results['decks']} decks")]
    lines = [f"## {index} {results['corner']}", "",
             f"The figures of the {results['corner']} run are listed in the following table.", "",
             "| Figure | Value |", "|---|---|"]
    lines += [f"| {name} | {value} |" for name, value in rows]

    lines += ["", "The wake-up times of the same run are given in us in the following table.", "",
              "| Domain at EN rising | Count | Min | Median | 90th | 99th | Max | Over 5 us |",
              "|---|---|---|---|---|---|---|---|"]
    for group, label in (("wake", "discharged"), ("rewake", "partly charged")):
        spread = figures[group]
        if spread["count"]:
            values = " | ".join(_value(spread[key]) for key in ("min", "median", "p90", "p99", "max"))
            lines.append(f"| {label} | {spread['count']} | {values} | {spread['over_5us']} |")
        else:
            lines.append(f"| {label} | 0 | | | | | | |")
    return lines + [""]


def document(folders, run_text, commit=None):
    corners, missing = [], []
    for folder in folders:
        path = Path(folder) / "records.json"
        try:
            corners.append(json.loads(path.read_text()))
        except (OSError, ValueError) as error:
            missing.append((str(folder), f"no results ({error})"))

    origins = sorted({corner["card_origin"].rstrip(".") for corner in corners})
    lines = ["# VILMO Duty-Cycle Records", "",
             "These figures come from the Verilog-A model of the regulator (model/vilmo.va) in ngspice, "
             "not from transistors. The model card of each corner is named in its table, and its origin "
             f"reads: {'; '.join(origins) or 'none'}. The records were written by `{run_text}`"
             f"{f' on commit {commit}' if commit else ''}.", "",
             "## 1 Records", "",
             f"Each cycle wakes the domain at a random load between {LOAD_MIN * 1e3:g} and "
             f"{LOAD_MAX * 1e3:g} mA, applies 1 to {STEPS_MAX} random load steps in the same range with "
             f"{EDGE_TIME * 1e9:g} ns edges, holds every level for {HOLD_MIN * 1e6:g} to "
             f"{HOLD_MAX * 1e6:g} us, then lets EN fall for a sleep drawn log-uniform between "
             f"{SLEEP_MIN * 1e6:g} us and {SLEEP_MAX * 1e3:g} ms. The fixture turns the load off while "
             "EN is low. A run is split into decks that each start asleep, so the first wake-up of "
             "every deck finds the domain discharged.",
             "",
             f"The settled error of VOUT against {TARGET:.2f} V is judged from {SETTLE_DELAY * 1e6:g} us "
             f"after every wake-up or load edge up to the next event. VOUT asleep is judged from "
             f"{ASLEEP_DELAY * 1e6:g} us after EN falls. Excursions are taken against VOUT just before "
             "each edge. A wake-up lasts from EN rising through VIN/2 until VOUT stays within 1% of the "
             "value it holds over the last 1 us before the first load edge. It counts as a re-wake of a "
             f"partly charged domain when VOUT is above {DISCHARGED * 1e3:g} mV as EN rises.",
             "",
             "A cycle fails when any of these figures cannot be judged, for example when VOUT does not "
             "hold still before the next event. A deck fails as a whole when ngspice stops or warns, "
             f"when it reaches its limit of {POINT_LIMIT:,} time points per cycle, or when its record "
             "is incomplete.", ""]

    for index, corner in enumerate(corners, 2):
        lines += corner_section(index, corner)

    lines += [f"## {len(corners) + 2} Failures", ""]
    # one row for each failed cycle or deck, with its first reason
    rows = {}
    for corner in corners:
        for failure in corner["failures"]:
            rows.setdefault((corner["corner"], *failure["cycles"]), []).append(failure["reason"])
    if not rows and not missing:
        lines += ["No cycle failed.", ""]
    else:
        lines += ["The cycles that could not be judged are listed in the following table.", "",
                  "| Corner | Cycles | Reason |", "|---|---|---|"]
        for (name, first, last), reasons in rows.items():
            cycles = str(first) if first == last else f"{first} to {last}"
            further = f" ({len(reasons) - 1} more)" if len(reasons) > 1 else ""
            lines.append(f"| {name} | {cycles} | {reasons[0].replace('|', '/')}{further} |")
        lines += [f"| {folder} | all | {text} |" for folder, text in missing]
        lines.append("")
    return "\n".join(lines), bool(rows or missing)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vilmo.records",
                                     description="Long duty-cycle records on the Verilog-A model.")
    commands = parser.add_subparsers(dest="command", required=True)

    simulation = commands.add_parser("run", help="simulate and judge the records of one corner")
    simulation.add_argument("--header", required=True, help="corner header with the kit models, .temp and vdd")
    simulation.add_argument("--card", help="file with the vilmo_model card, default parameters if left out")
    simulation.add_argument("--corner", required=True, help="corner name for the results")
    simulation.add_argument("--cycles", type=int, default=1000)
    simulation.add_argument("--seed", type=int, required=True)
    simulation.add_argument("--folder", required=True, help="run folder for decks, records and results")
    simulation.add_argument("--chunk", type=int, default=CHUNK_CYCLES, help="cycles in one deck")

    report = commands.add_parser("report", help="results document of several corners")
    report.add_argument("folders", nargs="+", help="run folders, one for each corner")
    report.add_argument("--run", required=True, help="the command that wrote the records, quoted in the document")
    report.add_argument("--commit", help="the commit that the records ran on")

    arguments = parser.parse_args(argv)
    if arguments.command == "report":
        text, failed = document(arguments.folders, arguments.run, arguments.commit)
        print(text, end="")
        return 1 if failed else 0

    if arguments.cycles < 1 or arguments.chunk < 1:
        parser.error("--cycles and --chunk must be at least 1")
    try:
        outcome = run(arguments.header, arguments.card, arguments.corner, arguments.cycles, arguments.seed,
                      arguments.folder, arguments.chunk)
    except (BenchError, OSError) as error:
        print(f"vilmo.records: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(figure_lines(outcome)))
    return 1 if outcome["failed_cycles"] else 0


if __name__ == "__main__":
    sys.exit(main())
