# ---------------------------------------------------------------------------
# plots.py   typical performance curves for the datasheet
# ---------------------------------------------------------------------------
"""Draw the datasheet's curves from the records of a sign-off run.

    python3 -m vilmo.plots [RUNFOLDER] [OUTDIR]
"""
import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import matplotlib.pyplot as plt
import numpy as np
import tomllib

from vilmo.measure import MeasurementError, enable_time, load_edges, read_columns

plt.switch_backend("Agg")

ROOT            = Path(__file__).resolve().parent.parent
LIMITS          = ROOT / "signoff" / "vilmo.limits.toml"
DEFAULT_RUN     = Path("build/signoff/vilmo")
DEFAULT_OUTPUT  = Path("doc/plots")
CAPTIONS        = "figures.rst"

WIDTH           = 6.4     # in
HEIGHT          = 3.6     # in
DPI             = 100
COLOURS         = ["tab:blue", "tab:green", "tab:red", "tab:purple", "tab:orange", "tab:brown"]
TEMPERATURES    = [-20, 27, 85]
SUFFIXES        = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PlotError(Exception):
    pass


class Run(NamedTuple):
    corner: str
    parameters: dict
    sample: int | None
    folder: Path


class Figure(NamedTuple):
    name: str
    title: str
    caption: str


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def spice_number(text):
    """Value of a SPICE number such as 100u, 1m or -20.0."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise PlotError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _is_value(token):
    return bool(re.match(r"[-+.\d]", token))


def parse_run(folder):
    """Corner, parameters and sample of a run folder such as slow_cold_iload_50u_sample_3."""
    folder = Path(folder)
    tokens = folder.name.split("_")
    start = next((i for i in range(len(tokens) - 1) if not _is_value(tokens[i]) and _is_value(tokens[i + 1])),
                 len(tokens))
    corner = "_".join(tokens[:start])
    if not corner:
        raise PlotError(f"{folder}: run name has no corner")

    # name and value pairs
    pairs = tokens[start:]
    if len(pairs) % 2:
        raise PlotError(f"{folder}: run name does not end in name and value pairs")
    parameters = {}
    sample = None
    for name, value in zip(pairs[0::2], pairs[1::2]):
        if name == "sample":
            sample = int(value)
        else:
            parameters[name] = spice_number(value)
    return Run(corner, parameters, sample, folder)


def bench_runs(spec, bench):
    """Every run of a bench that is not a mismatch sample."""
    folder = spec / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such bench folder")
    runs = [parse_run(path) for path in sorted(folder.iterdir()) if path.is_dir()]
    return [run for run in runs if run.sample is None]


def find_run(runs, corner, **parameters):
    """The run at a corner with exactly these parameters."""
    wanted = {name: spice_number(str(value)) for name, value in parameters.items()}
    for run in runs:
        if run.corner != corner or set(run.parameters) != set(wanted):
            continue
        if all(math.isclose(run.parameters[name], value, rel_tol=1e-9) for name, value in wanted.items()):
            return run
    where = " ".join([corner] + [f"{name}={value}" for name, value in parameters.items()])
    raise PlotError(f"no run at {where}")


def record(run, name, columns):
    return read_columns(run.folder / name, columns)


def _listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + f" and {names[-1]}"


def corners():
    limits = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def wake_curve(columns):
    """Time from the EN edge in us, and VOUT."""
    start = enable_time(columns["time"], columns["vin"], columns["ven"])
    return (columns["time"] - start) * 1e6, columns["vout"]


def loop_curve(columns):
    """Frequency, |T| in dB and the unwrapped phase of T in degrees."""
    gain = columns["tre"] + 1j * columns["tim"]
    if np.any(gain == 0):
        raise PlotError("the loop gain is zero at some frequency")
    return columns["frequency"], 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


def _new(rows=1, columns=1, height=HEIGHT, **options):
    figure, axes = plt.subplots(rows, columns, figsize=(WIDTH, height), squeeze=False, **options)
    for axis in axes.flat:
        axis.grid(True, color="0.85", linewidth=0.6)
        axis.tick_params(labelsize=8)
    return figure, axes


def _save(figure, path, run_label):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None,
                                            "Description": f"generated by python3 -m vilmo.plots from {run_label}"})
    plt.close(figure)


def wake_figure(spec, corner_table, path, run_label):
    runs = bench_runs(spec, "wake")
    figure, axes = _new(1, 2, sharey=True)
    for axis, load, text in zip(axes[0], ["100u", "1m"], ["0.1 mA", "1 mA"]):
        for colour, corner in zip(COLOURS, corner_table):
            columns = record(find_run(runs, corner, iload=load), "wake.txt", ["time", "vin", "ven", "vout"])
            axis.plot(*wake_curve(columns), color=colour, linewidth=1.0, label=corner)
        axis.set_xlim(-1, 12)
        axis.set_title(f"{text} load", fontsize=9)
        axis.set_xlabel("time from EN (us)", fontsize=8)
    axes[0][0].set_ylabel("VOUT (V)", fontsize=8)
    axes[0][0].legend(fontsize=7, loc="lower right")
    _save(figure, path, run_label)
    return ("Wake-up from EN into the 1 nF domain with a resistive load of 0.1 mA (left) and 1 mA (right) "
                  f"at {_listing(corner_table)}. Wake bench, extracted core, run folder {run_label}.")


def step_figure(spec, corner_table, path, run_label):
    runs = bench_runs(spec, "step")
    figure, axes = _new(2, 1, height=4.2, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    load = None
    for colour, corner in zip(COLOURS, corner_table):
        columns = record(find_run(runs, corner), "step.txt", ["time", "vout", "iload"])
        axes[0][0].plot(columns["time"] * 1e6, columns["vout"], color=colour, linewidth=0.9, label=corner)
        load = load or (columns["time"], columns["iload"])
    axes[1][0].plot(load[0] * 1e6, load[1] * 1e3, color="0.3", linewidth=0.9)
    axes[0][0].set_ylabel("VOUT (V)", fontsize=8)
    axes[0][0].legend(fontsize=7, loc="lower right")
    axes[1][0].set_ylabel("load (mA)", fontsize=8)
    axes[1][0].set_xlabel("time (us)", fontsize=8)
    _save(figure, path, run_label)
    return ("Wake-up at 0.1 mA followed by load steps between 0.1 and 5 mA with 100 ns edges, the first "
                  f"inside the boost window, at {_listing(corner_table)}. Step bench, extracted core, "
                  f"run folder {run_label}.")


def loop_figure(spec, corner_table, path, run_label):
    runs = bench_runs(spec, "loop")
    figure, axes = _new(2, 1, height=4.6, sharex=True)
    for colour, corner in zip(COLOURS, corner_table):
        for load, text, style in [("50u", "50 uA", "-"), ("5m", "5 mA", "--")]:
            columns = record(find_run(runs, corner, iload=load), "loop.txt", ["frequency", "tre", "tim"])
            frequency, magnitude, phase = loop_curve(columns)
            axes[0][0].semilogx(frequency, magnitude, style, color=colour, linewidth=0.9, label=f"{corner}, {text}")
            axes[1][0].semilogx(frequency, phase, style, color=colour, linewidth=0.9)
    axes[0][0].axhline(0, color="0.4", linewidth=0.6)
    axes[1][0].axhline(-180, color="0.4", linewidth=0.6)
    axes[0][0].set_ylabel("|T| (dB)", fontsize=8)
    axes[1][0].set_ylabel("phase of T (deg)", fontsize=8)
    axes[1][0].set_xlabel("frequency (Hz)", fontsize=8)
    axes[0][0].legend(fontsize=6.5, loc="lower left", ncol=2)
    _save(figure, path, run_label)
    return ("Loop gain T, broken between the divider and FB, at 50 uA (solid) and 5 mA (dashed) at "
                  f"{_listing(corner_table)}. Loop bench, extracted core, run folder {run_label}.")


def psrr_figure(spec, corner_table, path, run_label):
    runs = bench_runs(spec, "psrr")
    figure, axes = _new()
    axis = axes[0][0]
    for colour, corner in zip(COLOURS, corner_table):
        columns = record(find_run(runs, corner), "psrr.txt", ["frequency", "rejection_db"])
        axis.semilogx(columns["frequency"], columns["rejection_db"], color=colour, linewidth=1.0, label=corner)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("VIN to VOUT rejection (dB)", fontsize=8)
    axis.legend(fontsize=7)
    _save(figure, path, run_label)
    return ("Rejection of a ripple on VIN (and on the bias source) at VOUT, 5 mA load, at "
                  f"{_listing(corner_table)}. PSRR bench, extracted core, run folder {run_label}.")


def regulation_figure(spec, corner_table, path, run_label):
    runs = bench_runs(spec, "regulation")

    # tt over temperature where the run has it, else the corners
    try:
        chosen = [(find_run(runs, "tt", temp=temp), f"tt ({temp} C)") for temp in TEMPERATURES]
        where = f"tt at {_listing(str(temp) for temp in TEMPERATURES)} C"
    except PlotError:
        chosen = [(find_run(runs, corner), f"{corner} ({corner_table[corner]['temp']:g} C)") for corner in corner_table]
        where = _listing(label for _, label in chosen)

    figure, axes = _new()
    axis = axes[0][0]
    for colour, (run, label) in zip(COLOURS, chosen):
        columns = record(run, "regulation.txt", ["load", "vout"])
        axis.plot(columns["load"] * 1e3, columns["vout"], color=colour, linewidth=1.0, label=label)
    axis.set_xlabel("load (mA)", fontsize=8)
    axis.set_ylabel("VOUT (V)", fontsize=8)
    axis.ticklabel_format(axis="y", useOffset=False)
    axis.legend(fontsize=7)
    _save(figure, path, run_label)
    return (f"Settled VOUT against load from 0.1 to 5 mA at {where}. Regulation bench (DC sweep), "
                  f"extracted core, run folder {run_label}.")


def model_figure(spec, corner_table, path, run_label):
    folder = spec / "model"
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such bench folder")
    figure, axes = _new(1, 2, sharey=True)
    for colour, corner in zip(COLOURS, corner_table):
        transistor = read_columns(folder / corner / "step_transistors.txt", ["time", "vout", "iload"])
        model = read_columns(folder / corner / "step_model.txt", ["time", "vout", "iload"])

        # the last rising and falling edges, well after the boost window
        edges = load_edges(transistor["time"], transistor["iload"])
        picked = [next((edge for edge in reversed(edges) if edge.rising == rising), None) for rising in (True, False)]
        if None in picked:
            raise PlotError(f"{folder / corner}: the record needs a rising and a falling load edge")
        for axis, edge in zip(axes[0], picked):
            for columns, style, device in ((transistor, "-", "transistors"), (model, "--", "model")):
                shown = (columns["time"] > edge.start - 0.2e-6) & (columns["time"] < edge.start + 2e-6)
                axis.plot((columns["time"][shown] - edge.start) * 1e6, columns["vout"][shown], style,
                          color=colour, linewidth=1.0, label=f"{corner}, {device}")
    axes[0][0].set_title("0.1 to 5 mA", fontsize=9)
    axes[0][1].set_title("5 to 0.1 mA", fontsize=9)
    for axis in axes[0]:
        axis.set_xlabel("time from the load edge (us)", fontsize=8)
    axes[0][0].set_ylabel("VOUT (V)", fontsize=8)
    axes[0][1].legend(fontsize=6.5, ncol=1)
    _save(figure, path, run_label)
    return ("The last load steps of the step bench, 100 ns edges, on the behavioural model (dashed) and on "
            f"the transistors (solid) at {_listing(corner_table)}. Model bench, model and extracted core, "
            f"run folder {run_label}.")


FIGURES = [
    ("wake",       "Wake-up",                   wake_figure),
    ("step",       "Load steps",                step_figure),
    ("loop",       "Loop gain",                 loop_figure),
    ("psrr",       "Supply rejection",          psrr_figure),
    ("regulation", "Load regulation",           regulation_figure),
    ("model",      "Model against transistors", model_figure),
]


# ---------------------------------------------------------------------------
# Captions
# ---------------------------------------------------------------------------

def captions(made, missing, output, run_label):
    lines = [
        ".. " + "-" * 75,
        f".. {CAPTIONS}   generated by python3 -m vilmo.plots, do not edit",
        ".. " + "-" * 75,
        "",
    ]
    for figure in made:
        lines += [
            f".. figure:: {output.name}/{figure.name}.png",
            "   :width: 100%",
            "",
            f"   {figure.caption}",
            "",
        ]
    for title, reason in missing:
        lines += [f"{title}: not drawn from run folder {run_label}, because {reason}.", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def folder_label(folder):
    folder = Path(folder)
    try:
        return str(folder.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(folder.resolve())


def draw(run_folder, output):
    run_folder, output = Path(run_folder), Path(output)
    spec = run_folder / "spec"
    if not spec.is_dir():
        raise PlotError(f"{spec}: no such folder, is {run_folder} a sign-off run folder?")
    output.mkdir(parents=True, exist_ok=True)
    run_label = folder_label(run_folder)
    corner_table = corners()

    made, missing = [], []
    for name, title, function in FIGURES:
        try:
            made.append(Figure(name, title, function(spec, corner_table, output / f"{name}.png", run_label)))
        except (PlotError, MeasurementError) as error:
            plt.close("all")
            (output / f"{name}.png").unlink(missing_ok=True)
            print(f"vilmo.plots {name}: error: {error}", file=sys.stderr)
            missing.append((title, str(error)))
    (output / CAPTIONS).write_text(captions(made, missing, output, run_label) + "\n")
    return made, missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vilmo.plots",
                                     description="Typical performance curves from a sign-off run folder.")
    parser.add_argument("run", nargs="?", default=str(DEFAULT_RUN), help=f"run folder, default {DEFAULT_RUN}")
    parser.add_argument("output", nargs="?", default=str(DEFAULT_OUTPUT), help=f"output folder, default {DEFAULT_OUTPUT}")
    arguments = parser.parse_args(argv)

    try:
        made, missing = draw(arguments.run, arguments.output)
    except (PlotError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"vilmo.plots: error: {error}", file=sys.stderr)
        return 1

    for figure in made:
        print(f"{Path(arguments.output) / figure.name}.png")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
