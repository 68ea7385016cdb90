# ==============================================================================
# test_budget.py    Power budget terms and their balance
# ==============================================================================

import dataclasses
import math
from pathlib import Path

import pytest

from leprect import budget

CASES = Path(__file__).parent / "cases"
PLAN = budget.Conditions(input_resistance=1000.0, rail_current_at_design=172e-6, output_resistance=6e3)


@pytest.fixture
def rectifier():
    return budget.read_rectifier(CASES / "budget_rect.spice")


def test_reader_counts_every_switch(rectifier):
    kinds = [device.kind for device in rectifier.devices]
    assert kinds.count("n") == 4
    assert kinds.count("p") == 8
    assert rectifier.stages == 2
    assert rectifier.bottom_plate == pytest.approx(1.5e-15)


def test_reader_refuses_a_file_without_rect(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(ValueError):
        budget.read_rectifier(path)


def test_input_capacitance_sums_on_and_off_gates(rectifier):
    cox = budget.COX
    on_n = 2 / 3 * cox * 4e-6 * 0.15e-6
    off_n = cox * 4e-6 * rectifier.diffusion_length
    on_p = 2 / 3 * cox * 8e-6 * 0.15e-6
    off_p = cox * 8e-6 * rectifier.diffusion_length
    expected = 2 * (on_n + off_n) + 4 * (on_p + off_p) + 1.5e-15
    assert rectifier.input_capacitance() == pytest.approx(expected, rel=1e-9)


def test_reverse_current_follows_subthreshold_equation(rectifier):
    device = budget.Device("n", 4.0, 0.15)
    vds = 0.7
    expected = 1.6e-13 * (4 / 0.15) * (1 - math.exp(-vds / budget.THERMAL_VOLTAGE)) * (1 + 0.1 * vds)
    assert rectifier.reverse_current(device, vds) == pytest.approx(expected, rel=1e-12)
    assert rectifier.reverse_current(device, 0.0) == 0.0


def test_match_loss_at_loaded_q_3():
    small = budget.Rectifier(stages=2, devices=(), bottom_plate=10e-15)
    loaded_q, share = budget.match_loss(PLAN, small)
    assert loaded_q == pytest.approx(3.0)
    assert share == pytest.approx(0.2 / 1.2, rel=1e-9)


def test_excess_input_capacitance_costs_a_shunt_inductor():
    small = budget.Rectifier(stages=2, devices=(), bottom_plate=10e-15)
    large = budget.Rectifier(stages=2, devices=(), bottom_plate=0.5e-12)
    assert budget.match_loss(PLAN, large)[1] > budget.match_loss(PLAN, small)[1]


@pytest.mark.parametrize("prf_dbm", [0.0, 3.0, 6.0])
def test_terms_sum_to_available_power(rectifier, prf_dbm):
    conditions = dataclasses.replace(PLAN, prf_dbm=prf_dbm)
    terms = budget.split(conditions, rectifier)
    assert sum(terms.values()) == pytest.approx(budget.available_power(prf_dbm), rel=1e-12)
    assert all(value >= 0 for value in terms.values())


def test_surplus_lifts_the_rail_to_the_limiter(rectifier):
    conditions = PLAN
    assert budget.real_rail(conditions) == pytest.approx(1.60)
    terms = budget.split(conditions, rectifier)
    assert terms["dropout"] == pytest.approx(100e-6 * 0.40)
    assert terms["quiescent"] == pytest.approx(6e-6 * 1.60)


def test_deficit_leaves_the_rail_below_the_limiter():
    conditions = dataclasses.replace(PLAN, rail_current_at_design=110e-6)
    assert budget.real_rail(conditions) == pytest.approx(1.45 + 4e-6 * 6e3)


def test_stretch_at_minus_3_dbm_needs_about_28_percent():
    assert budget.required_pce(-3.0, 106e-6, 1.35) == pytest.approx(0.2855, abs=0.001)
    assert budget.required_pce(0.0, 124e-6, 1.45) == pytest.approx(0.18, abs=0.001)


def test_inconsistent_design_point_is_refused(rectifier):
    conditions = dataclasses.replace(PLAN, rail_current_at_design=900e-6)
    with pytest.raises(ValueError):
        budget.split(conditions, rectifier)


def test_input_resistance_below_source_is_refused(rectifier):
    conditions = dataclasses.replace(PLAN, input_resistance=50.0)
    with pytest.raises(ValueError):
        budget.split(conditions, rectifier)


def test_design_point_of_the_built_rectifier_balances():
    terms = budget.split()
    assert sum(terms.values()) == pytest.approx(budget.available_power(0.0), rel=1e-12)
    assert terms["match loss"] / budget.available_power(0.0) == pytest.approx(0.17, abs=0.02)
