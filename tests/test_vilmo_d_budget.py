# ---------------------------------------------------------------------------
# test_vilmo_d_budget.py   limit-cycle and droop estimates
# ---------------------------------------------------------------------------
import math

import pytest

from vilmo_d import budget


def test_limit_cycle_formula():
    # 100 uA against 1 mS is 100 mV, times 4/pi
    assert budget.limit_cycle(100e-6, 1e-3) == pytest.approx(0.12732, rel=1e-4)


def test_limit_cycle_scales_with_step_not_inverse():
    assert budget.limit_cycle(200e-6, 1e-3) == pytest.approx(2 * budget.limit_cycle(100e-6, 1e-3))
    assert budget.limit_cycle(100e-6, 2e-3) == pytest.approx(0.5 * budget.limit_cycle(100e-6, 1e-3))


def test_conductance_at_tt():
    assert budget.conductance(1e-3, 0.40) == pytest.approx(2e-3)


def test_droop_of_an_instant_step():
    # A 1 mA step with a 1 ps edge, 1 nF, a 10 mV tap and 1 mA steps: the tap
    # fires at the first edge (20 mV down), the step lands two samples later,
    # so the domain falls for 60 ns at 1 mV/ns.
    estimate = budget.droop(1e-3, 0.0, 1e-3, 1e-12, 20e-9, 1e-9, 0.010, 2, 1)
    assert estimate == pytest.approx(0.060, rel=0.02)


def test_droop_grows_with_delay():
    fast = budget.droop(1e-3, 0.0, 1e-3, 1e-12, 20e-9, 1e-9, 0.010, 1, 1)
    slow = budget.droop(1e-3, 0.0, 1e-3, 1e-12, 20e-9, 1e-9, 0.010, 2, 1)
    assert fast == pytest.approx(0.040, rel=0.02)
    assert slow > fast


def test_saturation_ratio_of_the_shape():
    assert budget.saturation_ratio(1.95, 0.55) == pytest.approx(1.83, abs=0.01)
    assert budget.saturation_ratio(0.55, 0.55) == pytest.approx(1.0)
