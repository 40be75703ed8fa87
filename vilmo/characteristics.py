# ---------------------------------------------------------------------------
# characteristics.py   electrical characteristics table from a sign-off run
# ---------------------------------------------------------------------------
"""Write the datasheet's table of electrical characteristics.

    python3 -m vilmo.characteristics [RUNFOLDER] [--markdown]
"""
import argparse
import csv
import json
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import tomllib

from vilmo.crossings import limit_text, margin
from vilmo.plots import folder_label

ROOT            = Path(__file__).resolve().parent.parent
DEFAULT_RUN     = Path("build/signoff/vilmo")
DEFAULT_CONFIG  = Path("signoff/vilmo.toml")
DEFAULT_OUTPUT  = Path("doc/characteristics.rst")
COLUMNS         = ["row", "where", "value", "unit"]
HEADINGS        = ["Row", "Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Origin", "Status"]
WIDTHS          = [12, 30, 16, 7, 7, 7, 10, 5, 9, 9]


class CharacteristicsError(Exception):
    pass


class Line(NamedTuple):
    name: str
    about: str
    conditions: str
    least: str
    typical: str
    greatest: str
    limit: str
    unit: str
    origin: str
    status: str


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def _toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CharacteristicsError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteristicsError(f"{path}: {error}") from None


def read_rows(config_path, root=ROOT):
    """Corners, specification rows (from the included limits) and project rows, in file order."""
    config = _toml(config_path)
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    corners, specification = [], []
    for include in includes:
        limits = _toml(Path(root) / include)
        corners += [corner["name"] for corner in limits.get("corner", [])]
        specification += limits.get("spec", [])
    corners += [corner["name"] for corner in config.get("corner", [])]
    project = config.get("spec", [])
    for row in specification + project:
        if "name" not in row or "figure" not in row:
            raise CharacteristicsError(f"{config_path}: a [[spec]] row lacks its name or figure")
    return corners, specification, project


def read_values(path):
    """Figures of each row as (where, value, unit) in file order."""
    path = Path(path)
    if not path.is_file():
        raise CharacteristicsError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise CharacteristicsError(f"{path}: missing column {', '.join(missing)}")
        values = {}
        for number, entry in enumerate(reader, 2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise CharacteristicsError(f"{path}: line {number}: value {entry['value']!r} is not a number") from None
            if value != value or abs(value) == float("inf"):
                raise CharacteristicsError(f"{path}: line {number}: value is not finite")
            values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"] or ""))
    if not values:
        raise CharacteristicsError(f"{path}: no figures")
    return values


def read_report(path):
    """Verdict, the status of each judged row and the status of each stretch row."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        notes = report["checks"]["spec"]["notes"]
        verdict = report["verdict"]
    except FileNotFoundError:
        raise CharacteristicsError(f"{path}: no such file") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CharacteristicsError(f"{path}: not a sign-off report ({error})") from None

    judged = {item["name"]: item["status"] for item in items}
    stretch = {}
    for note in notes:
        match = re.match(r"stretch row (\S+), (met|missed)\b", note)
        if match:
            stretch[match.group(1)] = "pass" if match.group(2) == "met" else "fail"
    return verdict, judged, stretch


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def _number(value):
    return f"{value:#.4g}".rstrip(".")


def worst(row, values):
    """The value with the least margin to the row's limits."""
    return min(values, key=lambda value: margin(row, value))


def summarise(row, entries):
    """Least, typical and greatest, with each set of mismatch samples counted as its worst."""
    groups = {}
    plain = []
    for where, value, _ in entries:
        match = re.fullmatch(r"(.*) sample \d+", where)
        if match:
            groups.setdefault(match.group(1), []).append(value)
        else:
            plain.append((where, value))
    values = [value for _, value in plain] + [worst(row, samples) for samples in groups.values()]
    typical = [value for where, value in plain if where == "tt"]
    return min(values), (typical[0] if len(typical) == 1 else None), max(values)


def conditions_text(row, corners):
    parts = []
    for name, setting in row.get("at", {}).items():
        settings = setting if isinstance(setting, list) else [setting]
        parts.append(f"{name} {', '.join(f'{value:g}' if isinstance(value, float) else str(value) for value in settings)}")
    if "corners" in row and set(row["corners"]) != set(corners):
        parts.append(f"{', '.join(row['corners'])} only")
    if "samples" in row:
        if row.get("statistic") == "3sigma":
            parts.append(f"mean and 3 sigma of {row['samples']} samples")
        elif "statistic" in row:
            parts.append(f"{row['statistic']} of {row['samples']} samples")
        else:
            parts.append(f"worst of {row['samples']} samples")
    return ", ".join(parts)


def origin_text(row):
    return "model" if row["figure"].startswith("model.") else "extracted core"


def status_text(row, entries, judged, stretch):
    if not entries:
        status = "not measured"
    else:
        verdict = stretch.get(row["name"]) if row.get("stretch") else judged.get(row["name"])
        if verdict is None:
            raise CharacteristicsError(f"row {row['name']} has figures but no status in the report")
        status = {"pass": "met", "fail": "unmet"}.get(verdict, verdict)
    return f"stretch, {status}" if row.get("stretch") else status


def lines(rows, corners, values, judged, stretch):
    table = []
    for row in rows:
        entries = values.get(row["name"], [])
        unit = row.get("unit", "")
        for where, _, given in entries:
            if given != unit:
                raise CharacteristicsError(f"row {row['name']} at {where}: unit {given!r} against {unit!r} "
                                           "in the configuration")
        if entries:
            least, typical, greatest = summarise(row, entries)
            figures = [_number(least), "" if typical is None else _number(typical), _number(greatest)]
        else:
            figures = ["", "", ""]
        table.append(Line(row["name"], row.get("about", ""), conditions_text(row, corners), *figures, limit_text(row),
                          unit, origin_text(row), status_text(row, entries, judged, stretch)))
    return table


def build(run_folder, config_path, root=ROOT):
    run_folder = Path(run_folder)
    corners, specification, project = read_rows(config_path, root)
    values = read_values(run_folder / "spec" / "values.csv")
    verdict, judged, stretch = read_report(run_folder / "report.json")

    known = {row["name"] for row in specification + project}
    unknown = sorted(set(values) - known)
    if unknown:
        raise CharacteristicsError(f"values.csv holds rows that the configuration lacks: {', '.join(unknown)}")
    return (verdict, lines(specification, corners, values, judged, stretch),
            lines(project, corners, values, judged, stretch))


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def commit(root=ROOT):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise CharacteristicsError("git rev-parse failed, the commit cannot be named") from None
    return f"commit {head}" + (" with local changes" if dirty else "")


def _rst_table(table):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in WIDTHS)}", ""]
    for cells in [HEADINGS] + [list(line) for line in table]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return text


def _markdown_table(table):
    text = ["| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
    text += ["| " + " | ".join(line) + " |" for line in table]
    return text


def introduction(run_label, config_path, verdict, revision):
    return (f"The figures come from the run of ``signoff run {config_path}`` in {run_label}, which ended "
            f"SIGNOFF {verdict}, and the run was made on {revision}. Min and Max are taken over the corners "
            "and parameters of each row, with each set of mismatch samples counted as its worst sample, and Typ is "
            "the tt corner without parameters. The amplifier and the pass stage are simulated from their "
            "extracted layout and the other blocks from their schematic (extracted core), except on the model "
            "bench.")


def rst(run_label, config_path, verdict, revision, specification, project):
    text = [
        ".. " + "-" * 75,
        ".. characteristics.rst   generated by python3 -m vilmo.characteristics",
        ".. " + "-" * 75,
        f".. Do not edit. Made from the run in {run_label} ({config_path}) on {revision}.",
        "",
        introduction(run_label, config_path, verdict, revision),
        "",
        "The rows of the specification are listed in the following table.",
        "",
    ]
    text += _rst_table(specification)
    text += ["", "The project's own rows are listed in the following table.", ""]
    text += _rst_table(project)
    return "\n".join(text) + "\n"


def markdown(run_label, config_path, verdict, revision, specification, project):
    text = [introduction(run_label, config_path, verdict, revision), "",
            "The rows of the specification are listed in the following table.", ""]
    text += _markdown_table(specification)
    text += ["", "The project's own rows are listed in the following table.", ""]
    text += _markdown_table(project)
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vilmo.characteristics",
                                     description="Electrical characteristics table from a sign-off run folder.")
    parser.add_argument("run", nargs="?", default=str(DEFAULT_RUN), help=f"run folder, default {DEFAULT_RUN}")
    parser.add_argument("--config", default=str(DEFAULT_CONFIG), help=f"configuration, default {DEFAULT_CONFIG}")
    parser.add_argument("--output", default=str(DEFAULT_OUTPUT), help=f"RST file, default {DEFAULT_OUTPUT}")
    parser.add_argument("--markdown", action="store_true", help="print a Markdown table instead of writing the file")
    parser.add_argument("--commit", help="commit that the run was made on, default the checked-out one")
    arguments = parser.parse_args(argv)

    try:
        verdict, specification, project = build(arguments.run, arguments.config, Path.cwd())
        revision = f"commit {arguments.commit}" if arguments.commit else commit(Path.cwd())
    except CharacteristicsError as error:
        print(f"vilmo.characteristics: error: {error}", file=sys.stderr)
        return 1

    label = folder_label(arguments.run)
    if arguments.markdown:
        sys.stdout.write(markdown(label, arguments.config, verdict, revision, specification, project))
    else:
        Path(arguments.output).write_text(rst(label, arguments.config, verdict, revision, specification, project))
    return 0


if __name__ == "__main__":
    sys.exit(main())
