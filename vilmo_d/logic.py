# ---------------------------------------------------------------------------
# logic.py   controller loop bench and reset test runner
# ---------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL  = ROOT / "rtl"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
BENCHES = {
    "loop": {
        "sources":  ["vilmo_d_loop_tb.sv", "vilmo_d_ctrl.sv"],
        "defines":  [],
        "expected": ["undershoot_mv", "overshoot_mv", "limit_cycle_mv",
                     "wake_time_us", "wake_peak_ma", "failed_checks", "listed_misses"],
        "failures": "failed_checks",
        "variants": ["tap", "integrator"],
    },
    "reset": {
        "sources":  ["vilmo_d_reset_tb.sv", "vilmo_d_ctrl.sv"],
        "defines":  [],
        "expected": ["reset_checks", "reset_failures"],
        "failures": "reset_failures",
    },
    "reset_gl": {
        "sources":  [str(RTL / "vilmo_d_reset_tb.sv"),
                     str(ROOT / "build" / "vilmo_d" / "vilmo_d_ctrl.gl.v"),
                     str(CELLS / "primitives.v"),
                     str(CELLS / "sky130_fd_sc_hd.v")],
        "defines":  ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-DSETTLE=15", "-DPULSE=2"],
        "expected": ["reset_checks", "reset_failures"],
        "failures": "reset_failures",
    },
}


def parse_figures(text, expected, failures):
    """Figures of a run, or a list of problems when one is missing or garbled."""
    figures = {}
    problems = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            problems.append(f"garbled figure {name} = {value}")
    for name in expected:
        if name not in figures:
            problems.append(f"missing figure {name}")
    if failures in figures and figures[failures] != 0:
        problems.append(f"{failures} = {figures[failures]:g}")
    return figures, problems


def run(name, folder, extra=()):
    bench = BENCHES[name]
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"vilmo_d_{name}.vvp"
    sources = [str(RTL / source) for source in bench["sources"]]
    for source in sources:
        if not Path(source).is_file():
            print(f"# {name}: missing source {source}")
            return 1

    compile_run = subprocess.run(
        ["iverilog", "-g2012", *bench["defines"], "-o", str(binary), *sources],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        sys.stderr.write(compile_run.stderr)
        print(f"# {name}: compilation failed")
        return 1

    simulation = subprocess.run(["vvp", "-n", str(binary), *extra],
                                capture_output=True, text=True)
    for line in simulation.stdout.splitlines():
        if FIGURE.match(line):
            print(line)

    figures, problems = parse_figures(simulation.stdout, bench["expected"], bench["failures"])
    if simulation.returncode != 0:
        problems.append(f"vvp exited with {simulation.returncode}")
    # stand-in controllers of the plan's review, printed beside the RTL's
    # figures; they fail by design and only their figures are read
    for variant in bench.get("variants", []):
        prefix = f"{variant}_"
        shown = subprocess.run(["vvp", "-n", str(binary), f"+variant={variant}"],
                               capture_output=True, text=True)
        expected = [prefix + figure for figure in bench["expected"]]
        _, missing = parse_figures(shown.stdout, expected, "")
        for line in shown.stdout.splitlines():
            match = FIGURE.match(line)
            if match and match.group(1).startswith(prefix):
                print(line)
        if shown.returncode != 0:
            missing.append(f"vvp +variant={variant} exited with {shown.returncode}")
        problems.extend(missing)

    for problem in problems:
        print(f"# {name}: {problem}")
    return 1 if problems else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vilmo_d.logic")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "vilmo_d" / "logic"))
    return run(args.bench, folder)


if __name__ == "__main__":
    sys.exit(main())
