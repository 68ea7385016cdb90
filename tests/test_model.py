# ==============================================================================
# test_model.py    Fitting code of the model bench
# ==============================================================================

import numpy as np
import pytest

from leprect import model, waves


# ---------------------------------------------------------------- clamp

def test_clamp_fit_recovers_known_parameters():
    volts = np.arange(1.2, 2.4, 0.01)
    amps = model.clamp_current(volts, 1.8e6, 1.61, 0.004, 0.04)
    r_quiet, v_knee, v_soft, g_shunt = model.fit_clamp(volts, amps)
    assert r_quiet == pytest.approx(1.8e6, rel=0.02)
    assert v_knee == pytest.approx(1.61, abs=0.004)
    assert g_shunt == pytest.approx(0.04, rel=0.1)
    fitted = model.clamp_current(volts, r_quiet, v_knee, v_soft, g_shunt)
    assert np.max(np.abs(fitted - amps) / (amps + 1e-6)) < 0.05


def test_clamp_fit_refuses_a_sweep_with_no_shunt():
    volts = np.arange(1.2, 2.4, 0.01)
    with pytest.raises(model.FitError, match="never reaches"):
        model.fit_clamp(volts, volts / 2e6)


def test_clamp_fit_refuses_a_short_sweep():
    with pytest.raises(model.FitError, match="too few"):
        model.fit_clamp([1.5, 1.6, 1.7], [1e-6, 1e-4, 1e-3])


# ---------------------------------------------------------------- crossings

def test_rail_at_interpolates_the_first_crossing():
    volts = np.array([1.0, 1.1, 1.2, 1.3])
    assert model.rail_at(volts, [0.9, 1.1, 1.3, 1.35], 1.152) == pytest.approx(1.126)
    assert model.rail_at(volts, [1.6, 1.6, 0.1, 0.0], 0.8, rising=False) == pytest.approx(1.1 + 0.1 * 0.8 / 1.5)


def test_rail_at_refuses_a_sweep_that_never_crosses():
    with pytest.raises(model.FitError):
        model.rail_at([1.0, 1.1], [0.5, 0.6], 1.152)


def test_por_thresholds_of_a_ramp():
    time = np.linspace(0, 1, 1001)
    rail = 1.30 + 0.18 * (1 - np.abs(2 * time - 1))
    vout = np.full_like(time, 1.2)
    released = (rail >= 1.43) | ((time > 0.5) & (rail >= 1.374))
    v_rise, v_fall = model.por_thresholds(time, rail, np.where(released, 1.2, 0.0), vout)
    assert v_rise == pytest.approx(1.43, abs=0.001)
    assert v_fall == pytest.approx(1.374, abs=0.001)


def test_por_thresholds_refuse_a_ramp_with_no_release():
    time = np.linspace(0, 1, 11)
    with pytest.raises(model.FitError, match="never rises"):
        model.por_thresholds(time, time + 1.3, np.zeros(11), np.full(11, 1.2))


# ---------------------------------------------------------------- tables

def test_operating_point_table(tmp_path):
    path = tmp_path / "quiet.txt"
    path.write_text(" vrect           v(vout)         idraw\n 1.45e+00  1.238e+00  7.99e-06\n")
    assert model.read_point(path, ("v(vout)", "idraw")) == {"vrect": 1.45, "v(vout)": 1.238, "idraw": 7.99e-06}


def test_missing_operating_point_table_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="no table"):
        model.read_point(tmp_path / "quiet.txt", ("idraw",))


def test_garbled_operating_point_table_fails(tmp_path):
    path = tmp_path / "quiet.txt"
    path.write_text(" vrect v(vout) idraw\n 1.45e+00 nan-ish 7.99e-06\n")
    with pytest.raises(waves.WaveError, match="garbled"):
        model.read_point(path, ("idraw",))


def test_operating_point_table_without_its_figure_fails(tmp_path):
    path = tmp_path / "quiet.txt"
    path.write_text(" vrect v(vout)\n 1.45e+00 1.2e+00\n")
    with pytest.raises(waves.WaveError, match="lacks idraw"):
        model.read_point(path, ("idraw",))


def test_model_cards_name_every_parameter():
    table = {f"irf_{p}_{v}": 1e-4 for p in model.POWER_NAMES for v in model.RAIL_NAMES}
    ldo = {"v_noload": 1.23, "g_loop": 2.4e-3, "r_on": 35.0, "i_quiet": 7.5e-6}
    cards = model.model_cards((1.8e6, 1.608, 0.002, 0.042), 0.1, table, ldo,
                              {"v_rise": 1.43, "v_fall": 1.374, "v_ok": 1.117})
    assert cards.count(".model") == 3
    assert "irf_p6_hi=0.0001" in cards and "v_knee=1.608" in cards and "r_on=35" in cards
    assert "v_mid=1.1" in cards and "dv_rf=0.1" in cards


def test_knee_lift_puts_the_model_rail_where_the_transistors_settled():
    clamp = (1.8e6, 1.60, 0.001, 0.024)
    table = {f"irf_{p}_{v}": 1.2e-3 for p in model.POWER_NAMES for v in model.RAIL_NAMES}
    lift = model.knee_lift(clamp, table, 1.70, 0.2e-3)
    assert model.clamp_current(1.70, clamp[0], clamp[1] + lift, clamp[2], clamp[3]) == pytest.approx(1.0e-3, rel=1e-6)
    assert 0.05 < lift < 0.1


def test_knee_lift_is_zero_when_the_dc_clamp_already_holds_the_rail():
    clamp = (1.8e6, 1.60, 0.001, 0.024)
    table = {f"irf_{p}_{v}": 1.2e-3 for p in model.POWER_NAMES for v in model.RAIL_NAMES}
    assert model.knee_lift(clamp, table, 1.50, 0.2e-3) == 0.0
