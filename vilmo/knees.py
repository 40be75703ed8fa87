# ---------------------------------------------------------------------------
# knees.py   knees of the amplifier's steering stages
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from vilmo.budget import BenchError, block_lines, elements, environment, print_rows, run_ngspice
from vilmo.measure import MeasurementError, read_columns

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "knees.sp"
RECORD = "knees.txt"

# ---------------------------------------------------------------------------
# Sweep and threshold
# ---------------------------------------------------------------------------
SWEEP_LOW_PCT   = -6.0
SWEEP_HIGH_PCT  = 3.0
SWEEP_SLACK_PCT = 0.01
THRESHOLD       = 0.25e-6     # a tenth of the 2.5 uA fixed tail, and the sink's too
BALANCE_MAX_PCT = 2.0         # loop balance against VREF, beyond it the sweep is suspect


# ---------------------------------------------------------------------------
# Devices by role
# ---------------------------------------------------------------------------
# The output devices of the steering stages, found by type, gate and channel
# as in the budget bench, in the schematic and in the extraction alike.
#   role          gate    channel
ROLES = {
    "fine":      ("fbg",  ("tail", "vss")),
    "coarse":    ("cbg",  ("tail", "vss")),
    "detector":  ("ubg",  ("tail", "vss")),
    "sink":      ("ubg",  ("vout", "vss")),
}

# Boosts act below balance, the detector and the VOUT sink above it.
#   stage         direction
KNEES = {
    "fine":       -1,
    "coarse":     -1,
    "detector":   +1,
    "sink":       +1,
}
NFET = "sky130_fd_pr__nfet_01v8"


def role_devices(cells, role):
    gate, channel = ROLES[role]
    found = [f"@m.xea.{name}.m{NFET}[id]"
             for name, element in elements(block_lines(cells, "vilmo_ea")[1]).items()
             if element.model == NFET and element.nodes[1] == gate
             and {element.nodes[0], element.nodes[2]} == set(channel)]
    if not found:
        raise BenchError(f"vilmo_ea has no {role} device (nfet with gate {gate}, "
                         f"channel on {' and '.join(channel)})")
    return found


def role_current(columns, vectors):
    # ngspice reports id in the device's own mode, so a group that Magic wrote
    # with drain and source swapped reads positive as well.
    return sum(columns[vector] for vector in vectors)


# ---------------------------------------------------------------------------
# Knees
# ---------------------------------------------------------------------------

def sweep_offsets(fb, vref):
    offset = 100.0 * (np.asarray(fb, dtype=float) / np.asarray(vref, dtype=float) - 1.0)
    if offset.size < 2 or not np.all(np.isfinite(offset)):
        raise BenchError("the FB sweep holds fewer than two finite points")
    if offset.min() > SWEEP_LOW_PCT + SWEEP_SLACK_PCT or offset.max() < SWEEP_HIGH_PCT - SWEEP_SLACK_PCT:
        raise BenchError(f"the FB sweep covers {offset.min():+.3f}% to {offset.max():+.3f}%, "
                         f"not {SWEEP_LOW_PCT:+.1f}% to {SWEEP_HIGH_PCT:+.1f}%")
    return offset


def loop_balance(offset, pg_current):
    """Offset at which the current into the held PG changes sign, where the loop settles."""
    offset, pg_current = sorted_sweep(offset, pg_current)
    turns = np.flatnonzero((pg_current[:-1] >= 0.0) != (pg_current[1:] >= 0.0))
    if turns.size != 1:
        raise BenchError(f"the PG current changes sign {turns.size} times over the sweep, not once")
    k = turns[0]
    balance = offset[k] - pg_current[k] * (offset[k + 1] - offset[k]) / (pg_current[k + 1] - pg_current[k])
    if abs(balance) > BALANCE_MAX_PCT:
        raise BenchError(f"the loop would settle at {balance:+.3f}%, more than {BALANCE_MAX_PCT:g}% from VREF")
    return float(balance)


def balance_value(offset, current):
    offset, current = sorted_sweep(offset, current)
    return float(np.interp(0.0, offset, current))


def sorted_sweep(offset, current):
    offset, current = np.asarray(offset, dtype=float), np.asarray(current, dtype=float)
    if offset.ndim != 1 or offset.shape != current.shape or offset.size < 2:
        raise BenchError(f"offset and current differ in shape ({offset.shape}, {current.shape}) "
                         "or hold fewer than two points")
    if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(current))):
        raise BenchError("offset or current is not finite")
    order = np.argsort(offset, kind="stable")
    offset, current = offset[order], current[order]
    if np.any(np.diff(offset) <= 0.0):
        raise BenchError("the sweep repeats an offset")
    if not offset[0] < 0.0 < offset[-1]:
        raise BenchError(f"the sweep from {offset[0]:+.3f}% to {offset[-1]:+.3f}% does not straddle balance")
    return offset, current


def knee(offset, current, direction, threshold=THRESHOLD, stage="stage"):
    offset, current = sorted_sweep(offset, current)
    balance = float(np.interp(0.0, offset, current))
    if balance >= threshold:
        return knee_behind_balance(offset, current, direction, threshold, balance, stage)

    # walk away from balance, starting at the interpolated balance point
    side = np.flatnonzero(offset * direction > 0.0)
    side = side if direction > 0 else side[::-1]
    last_offset, last_current = 0.0, balance
    for k in side:
        if current[k] >= threshold:
            share = (threshold - last_current) / (current[k] - last_current)
            return last_offset + share * (offset[k] - last_offset)
        last_offset, last_current = offset[k], current[k]
    raise BenchError(f"the {stage} stage never reaches {threshold * 1e6:g} uA between balance and "
                     f"{last_offset:+.3f}% (largest {current[side].max() * 1e6:.4g} uA)")


def knee_behind_balance(offset, current, direction, threshold, balance, stage):
    # A stage that conducts at balance has its knee on the loop's own side, so the
    # figure comes out with the sign opposite to its direction.
    side = np.flatnonzero(offset * direction < 0.0)
    side = side[::-1] if direction > 0 else side
    last_offset, last_current = 0.0, balance
    for k in side:
        if current[k] < threshold:
            share = (last_current - threshold) / (last_current - current[k])
            return last_offset + share * (offset[k] - last_offset)
        last_offset, last_current = offset[k], current[k]
    raise BenchError(f"the {stage} stage already carries {balance * 1e6:.4g} uA at balance, "
                     f"at or above {threshold * 1e6:g} uA, and never falls below it")


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def knee_deck(env, vectors):
    # The committed deck, with the corner's models and cells ahead of it and
    # the role vectors added to its save and wrdata lines.
    title, *body = DECK.read_text().splitlines()
    body = [re.sub(r"(?i)^\.include\s+(\S+)", lambda m: f".include {(DECK.parent / m[1]).resolve()}", line)
            for line in body]
    save = [k for k, line in enumerate(body) if line.split()[:1] == ["save"]]
    sweep = [k for k, line in enumerate(body) if line.split()[:1] == ["dc"]]
    record = [k for k, line in enumerate(body) if line.split()[:2] == ["wrdata", RECORD]]
    if not (len(save) == len(sweep) == len(record) == 1 and save[0] < sweep[0] < record[0]):
        raise BenchError(f"{DECK.name} needs one save, then one dc sweep, then one wrdata {RECORD}")
    body[save[0]] = " ".join([body[save[0]], *vectors])
    body[record[0]] = " ".join([body[record[0]], *vectors])
    return "\n".join([title, f".include {env.header}", f".include {env.netlist}", *body, ""])


def read_sweep(path, vectors):
    try:
        return read_columns(path, ["fb", "vref", "pg_current", *vectors])
    except MeasurementError as error:
        raise BenchError(str(error)) from None


class Stage(NamedTuple):
    name: str
    groups: int
    knee: float
    balance: float


def bench():
    env = environment()
    cells = env.netlist.read_text()
    roles = {role: role_devices(cells, role) for role in ROLES}
    vectors = list(dict.fromkeys(vector for found in roles.values() for vector in found))

    (env.folder / RECORD).unlink(missing_ok=True)
    run_ngspice(env.folder, "knees", knee_deck(env, vectors))
    columns = read_sweep(env.folder / RECORD, vectors)
    offset = sweep_offsets(columns["fb"], columns["vref"])

    # knees from where the loop settles, which the input pair's own offset moves
    settled = loop_balance(offset, columns["pg_current"])
    print(f"loop_balance_pct = {settled:.4f}")
    offset = offset - settled

    # every stage, so that one without a knee still shows the others
    stages, failed = [], []
    for name, direction in KNEES.items():
        current = role_current(columns, roles[name])
        try:
            found = knee(offset, current, direction, stage=name)
        except BenchError as error:
            print(f"error: {error}", file=sys.stderr)
            failed.append(name)
            found = None
        stages.append(Stage(name, len(roles[name]), found, balance_value(offset, current)))

    for stage in stages:
        if stage.knee is not None:
            print(f"{stage.name}_knee_pct = {stage.knee:.4f}")
    for stage in stages:
        print(f"{stage.name}_balance_ua = {stage.balance * 1e6:.4g}")

    print(f"\nSteering stages, knee at {THRESHOLD * 1e6:g} uA into TAIL or from VOUT")
    print_rows(("stage", "knee", "at balance", "groups"),
               [(stage.name, "none" if stage.knee is None else f"{stage.knee:+.3f}%",
                 f"{stage.balance * 1e6:.3g} uA", stage.groups) for stage in stages], sys.stdout)
    if failed:
        raise BenchError(f"no knee for the {' and '.join(failed)} stage")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vilmo.knees")
    parser.add_argument("command", choices=("bench",))
    parser.parse_args(argv)
    try:
        bench()
        return 0
    except (BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
