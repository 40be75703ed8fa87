# ---------------------------------------------------------------------------
# test_model.py   model card, bench stimulus and model error
# ---------------------------------------------------------------------------
import pytest

from vilmo import blocks, model
from vilmo.budget import BenchError

DECLARED = ["i_tail", "v_lin", "c_cc", "k_rz"]


# ---------------------------------------------------------------------------
# Undershoot error
# ---------------------------------------------------------------------------

def test_undershoot_error_known():
    assert model.undershoot_error_pct(230.0, 200.0) == pytest.approx(15.0)
    assert model.undershoot_error_pct(180.0, 200.0) == pytest.approx(-10.0)


def test_undershoot_error_catches_factor_two():
    assert model.undershoot_error_pct(400.0, 200.0) == pytest.approx(100.0)
    assert model.undershoot_error_pct(100.0, 200.0) == pytest.approx(-50.0)


@pytest.mark.parametrize("model_mv, transistor_mv", [(200.0, 0.0), (200.0, -150.0), (-200.0, 150.0),
                                                     (float("nan"), 150.0), (200.0, float("nan"))])
def test_undershoot_error_refuses_signs_and_gaps(model_mv, transistor_mv):
    with pytest.raises(BenchError):
        model.undershoot_error_pct(model_mv, transistor_mv)


# ---------------------------------------------------------------------------
# Model card
# ---------------------------------------------------------------------------

def test_card_lists_fitted_and_kept():
    card = model.model_card({"v_lin": 0.071, "i_tail": 2.4e-6}, DECLARED)
    lines = card.splitlines()
    assert lines[2] == ".model vilmo_model vilmo_va ("
    # declared order, not the order of the fit
    assert lines[3].split() == ["+", "i_tail", "=", "2.4e-06"]
    assert lines[4].split() == ["+", "v_lin", "=", "0.071"]
    assert "c_cc k_rz" in lines[1]


@pytest.mark.parametrize("parameters", [{"i_tail": float("nan")}, {"i_tail": float("inf")},
                                        {"i_tail": "2.5u"}, {"i_tial": 2.5e-6}])
def test_card_refuses_garbled_parameters(parameters):
    with pytest.raises(BenchError):
        model.model_card(parameters, DECLARED)


def test_card_takes_every_fitted_parameter():
    fitted = {name: 1.0 for name in blocks.PARAMETER_NAMES}
    fitted["v_corner"] = blocks.DETECTOR_CORNER
    card = model.model_card(fitted, model.model_parameters())
    assert card.count("\n+ ") == len(fitted) + 1


def test_declared_parameters_of_the_module():
    names = model.model_parameters()
    assert {"i_tail", "c_cc", "k_rz", "ratio", "t_window"} <= set(names)
    assert len(names) == len(set(names))


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def test_stimulus_of_the_step_bench():
    lines, tran = model.stimulus(model.BENCHES / "step.sp")
    assert tran.startswith("tran")
    assert lines[0].startswith("vendrive")
    assert any(line.startswith("vload_set") for line in lines)
    assert sum(line.startswith("+") for line in lines) == 7
    assert not any("xdut" in line for line in lines)


def test_stimulus_refuses_a_deck_without_drive(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("title\nvload_set load_set 0 dc 1m\n.control\ntran 1n 1u\n.endc\n.end\n")
    with pytest.raises(BenchError):
        model.stimulus(deck)
