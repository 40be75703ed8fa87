# ---------------------------------------------------------------------------
# test_vilmo_d_logic.py   figure parsing of the logic benches
# ---------------------------------------------------------------------------
from pathlib import Path

from vilmo_d import logic

CASES = Path(__file__).resolve().parent / "cases"
RESET = logic.BENCHES["reset"]
LOOP  = logic.BENCHES["loop"]


def test_good_reset_output_passes():
    text = (CASES / "vilmo_d_reset_good.txt").read_text()
    figures, problems = logic.parse_figures(text, RESET["expected"], RESET["failures"])
    assert problems == []
    assert figures["reset_checks"] == 25
    assert figures["reset_failures"] == 0


def test_garbled_figure_fails():
    text = (CASES / "vilmo_d_reset_garbled.txt").read_text()
    _, problems = logic.parse_figures(text, RESET["expected"], RESET["failures"])
    assert any("garbled" in problem for problem in problems)
    assert any("missing figure reset_failures" in problem for problem in problems)


def test_missing_figure_fails():
    text = "undershoot_mv = 163.6\novershoot_mv = 295.7\nfailed_checks = 0\n"
    _, problems = logic.parse_figures(text, LOOP["expected"], LOOP["failures"])
    assert sorted(problems) == ["missing figure limit_cycle_mv",
                                "missing figure listed_misses",
                                "missing figure wake_peak_ma",
                                "missing figure wake_time_us"]


def test_failed_checks_fail():
    text = "\n".join(f"{name} = 1" for name in LOOP["expected"])
    _, problems = logic.parse_figures(text, LOOP["expected"], LOOP["failures"])
    assert problems == ["failed_checks = 1"]


def test_empty_output_fails():
    _, problems = logic.parse_figures("", RESET["expected"], RESET["failures"])
    assert len(problems) == 2
