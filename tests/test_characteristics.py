# ---------------------------------------------------------------------------
# test_characteristics.py   electrical characteristics table
# ---------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vilmo.characteristics import CharacteristicsError, build, worst

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).resolve().parent / "cases"
RUN    = CASES / "characteristics_run"
CONFIG = CASES / "characteristics.toml"


def table(run=RUN):
    verdict, specification, project = build(run, CONFIG, ROOT)
    return verdict, {line.name: line for line in specification + project}


@pytest.fixture
def run_copy(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "vilmo.characteristics", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_min_typical_max_over_corners():
    verdict, lines = table()
    line = lines["undershoot"]
    assert verdict == "OPEN"
    assert (line.least, line.typical, line.greatest) == ("226.0", "258.7", "288.8")
    assert (line.limit, line.unit, line.origin, line.status) == ("≤ 400", "mV", "extracted core", "met")


def test_typical_needs_tt_without_parameters():
    _, lines = table()
    line = lines["phase_margin"]
    assert (line.least, line.typical, line.greatest) == ("61.78", "", "88.57")
    assert line.conditions == "iload 50u, 5m"


def test_samples_count_as_their_worst():
    # tt has samples of 2.5, 4.5 and 2.0 us and slow_cold 3.0, 3.5 and 3.25 us,
    # so the least is the better corner's worst sample, not the best sample
    _, lines = table()
    line = lines["wake_mismatch"]
    assert (line.least, line.typical, line.greatest) == ("3.500", "", "4.500")
    assert line.conditions == "tt, slow_cold only, worst of 3 samples"


def test_ratio_keeps_an_empty_unit():
    _, lines = table()
    line = lines["rz_gm"]
    assert (line.least, line.typical, line.greatest, line.unit) == ("1.234", "1.281", "2.538", "")
    assert line.limit == "≥ 1, ≤ 3"


def test_stretch_unmet_and_unmeasured_rows_are_marked():
    _, lines = table()
    assert lines["psrr_10k"].status == "stretch, unmet"
    assert lines["ramp_time"].status == "unmet"
    assert lines["model_undershoot"].status == "not measured"
    assert lines["model_undershoot"].origin == "model"
    assert lines["model_undershoot"].least == ""


@pytest.mark.parametrize("values", [[-0.3, 0.7], [0.7, -0.3]])
def test_worst_of_a_two_sided_row(values):
    assert worst({"min": -2.5, "max": 2.5}, values) == 0.7


@pytest.mark.parametrize("values", [[57.3, 60.1], [60.1, 57.3]])
def test_worst_of_a_lower_bound(values):
    assert worst({"min": 45}, values) == 57.3


@pytest.mark.parametrize("values", [[4.8, 2.1], [2.1, 4.8]])
def test_worst_of_an_upper_bound(values):
    assert worst({"max": 5}, values) == 4.8


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

def test_missing_values_fail(run_copy):
    (run_copy / "spec" / "values.csv").unlink()
    with pytest.raises(CharacteristicsError, match="no such file"):
        table(run_copy)


def test_value_that_is_not_a_number_fails(run_copy):
    path = run_copy / "spec" / "values.csv"
    path.write_text(path.read_text().replace("258.737", "258.7x"))
    with pytest.raises(CharacteristicsError, match="not a number"):
        table(run_copy)


def test_missing_column_fails(run_copy):
    path = run_copy / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where,value,unit", "row,where,figure,unit", 1))
    with pytest.raises(CharacteristicsError, match="missing column value"):
        table(run_copy)


def test_changed_unit_fails(run_copy):
    path = run_copy / "spec" / "values.csv"
    path.write_text(path.read_text().replace("258.737,mV", "0.258737,V"))
    with pytest.raises(CharacteristicsError, match="unit"):
        table(run_copy)


def test_row_unknown_to_the_configuration_fails(run_copy):
    path = run_copy / "spec" / "values.csv"
    path.write_text(path.read_text() + "overshoot,tt,190.188,mV,schematic\n")
    with pytest.raises(CharacteristicsError, match="overshoot"):
        table(run_copy)


def test_garbled_report_fails(run_copy):
    (run_copy / "report.json").write_text("{\"verdict\": \"OPEN\", \"checks\": ")
    with pytest.raises(CharacteristicsError, match="not a sign-off report"):
        table(run_copy)


def test_row_without_status_fails(run_copy):
    path = run_copy / "report.json"
    path.write_text(path.read_text().replace("stretch row psrr_10k", "stretch row psrr_1k"))
    with pytest.raises(CharacteristicsError, match="psrr_10k"):
        table(run_copy)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_rst_names_its_generator_and_run(tmp_path):
    output = tmp_path / "characteristics.rst"
    result = run_cli(str(RUN), "--config", str(CONFIG.relative_to(ROOT)), "--output", str(output))
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "generated by python3 -m vilmo.characteristics" in "\n".join(text.splitlines()[:3])
    assert "tests/cases/characteristics_run" in text and "commit " in text
    assert "   * - psrr_10k" in text


def test_markdown_prints_the_same_rows():
    result = run_cli(str(RUN), "--config", str(CONFIG.relative_to(ROOT)), "--markdown")
    assert result.returncode == 0, result.stderr
    rows = [line for line in result.stdout.splitlines() if line.startswith("| ")]
    assert "| undershoot | load step 0.1 to 5 mA |  | 226.0 | 258.7 | 288.8 | ≤ 400 | mV |" in result.stdout
    assert len(rows) == 2 + 7


def test_missing_run_folder_exits_non_zero(tmp_path):
    result = run_cli(str(tmp_path / "none"), "--config", str(CONFIG.relative_to(ROOT)), "--markdown")
    assert result.returncode == 1
    assert "no such file" in result.stderr
