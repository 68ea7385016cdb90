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


def test_reset_thresholds_of_a_ramp():
    time = np.linspace(0, 1, 1001)
    rail = 1.30 + 0.18 * (1 - np.abs(2 * time - 1))
    released = (rail >= 1.43) | ((time > 0.5) & (rail >= 1.374))
    v_rise, v_fall = model.reset_thresholds(time, rail, np.where(released, 0.0, rail), 0.0)
    assert v_rise == pytest.approx(1.43, abs=0.001)
    assert v_fall == pytest.approx(1.374, abs=0.001)


def test_reset_thresholds_take_the_last_release_before_the_top():
    time = np.linspace(0, 1, 1001)
    rail = 1.30 + 0.18 * (1 - np.abs(2 * time - 1))
    released = ((rail >= 1.43) & ~((time > 0.36) & (time < 0.37))) | ((time > 0.5) & (rail >= 1.374))
    v_rise, _ = model.reset_thresholds(time, rail, np.where(released, 0.0, rail), 0.0)
    assert v_rise == pytest.approx(1.30 + 0.18 * 0.74, abs=0.001)


def test_reset_thresholds_refuse_a_ramp_with_no_release():
    time = np.linspace(0, 1, 11)
    with pytest.raises(model.FitError, match="never falls"):
        model.reset_thresholds(time, time + 1.3, time + 1.3, 0.0)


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
    ldo = {"v_noload": 1.23, "g_loop": 2.4e-3, "r_on": 35.0, "i_quiet": 7.5e-6, "ramp_rate": 0.45e6}
    cards = model.model_cards((1.8e6, 1.608, 0.002, 0.042), 0.1, table, ldo,
                              {"v_rise": 1.43, "v_fall": 1.374, "v_ok": 1.117})
    assert cards.count(".model") == 3
    assert "irf_p6_hi=0.0001" in cards and "v_knee=1.608" in cards and "r_on=35" in cards
    assert "ramp_rate=450000" in cards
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


# ---------------------------------------------------------------- regulator transient

def regulator_table(v_noload=1.22, g_loop=3e-3, r_on=60.0, ramp_rate=0.5e6, i_quiet=9e-6, reset_in_fall=False):
    """Vectors of the regulator transient as a linear regulator would give them."""
    step = 10e-9
    fall_start = model.REG_FULL[1]
    stop = fall_start + (model.REG_RAIL - model.REG_FALL_END) / model.REG_FALL_SLOPE
    time = np.arange(0, stop + step / 2, step)
    rail = np.interp(time, [0, model.REG_RISE, fall_start, stop],
                     [0, model.REG_RAIL, model.REG_RAIL, model.REG_FALL_END])
    light = model.G_LIGHT + 1 / model.R_DIV
    full = model.G_FULL + 1 / model.R_DIV
    v_light = g_loop * v_noload / (g_loop + light)
    v_full = g_loop * v_noload / (g_loop + full)

    # soft start from 0.3 us after the release, then 10 uA, then 100 uA
    start = model.REG_RELEASE + 0.3e-6
    vout = np.clip((time - start) * ramp_rate, 0, v_light)
    vout = np.where(time > model.REG_LIGHT[1] + 1e-6, v_full, vout)

    # in dropout the pass feeds the load and the capacitor as vout follows the rail down
    slope = -model.REG_FALL_SLOPE / (1 + r_on * full)
    tracking = (rail / r_on - model.C_OUT * slope) / (1 / r_on + full)
    vout = np.where(time > fall_start, np.minimum(vout, tracking), vout)
    if reset_in_fall:
        off = time > fall_start + 2e-6
        vout = np.where(off, v_full * np.exp(-(time - fall_start - 2e-6) / 2.4e-6), vout)

    done = np.where((time > start) & (vout >= v_light - 1e-6), rail, 0.0)
    load = vout * np.where(time > model.REG_LIGHT[1], full, light)
    return {"time": time, "v(vrect)": rail, "v(vout)": vout, "v(ramp_done)": done, "v(xldo.fb)": vout / 2,
            "idraw": np.where(time > model.REG_RISE, i_quiet, 0.0) + load}


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def test_regulator_fit_recovers_known_parameters(tmp_path):
    path = tmp_path / "regulator.txt"
    write_table(path, regulator_table())
    fit = model.read_regulator(path)
    assert fit["v_noload"] == pytest.approx(1.22, abs=1e-4)
    assert fit["g_loop"] == pytest.approx(3e-3, rel=1e-3)
    assert fit["r_on"] == pytest.approx(60.0, rel=0.01)
    assert fit["ramp_rate"] == pytest.approx(0.5e6, rel=1e-3)
    assert fit["i_quiet"] == pytest.approx(9e-6, rel=1e-3)
    assert fit["draw"] == pytest.approx(9e-6 + 1.22 / model.R_DIV, rel=1e-3)


def test_regulator_fit_refuses_a_reset_read_as_dropout(tmp_path):
    path = tmp_path / "regulator.txt"
    write_table(path, regulator_table(reset_in_fall=True))
    with pytest.raises(model.FitError, match="faster than the rail"):
        model.read_regulator(path)


def test_regulator_fit_refuses_a_pass_that_is_on_in_reset():
    table = regulator_table()
    table["v(vout)"] = np.where(table["time"] < model.REG_RELEASE + 0.5e-6, 0.4, table["v(vout)"])
    with pytest.raises(model.FitError, match="not held off in reset"):
        model.fit_regulator(table)


def test_regulator_fit_refuses_a_missing_ramp_done():
    table = regulator_table()
    table["v(ramp_done)"] = np.zeros_like(table["time"])
    with pytest.raises(model.FitError, match="ramp_done"):
        model.fit_regulator(table)


def test_missing_regulator_table_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="no waveform file"):
        model.read_regulator(tmp_path / "regulator.txt")


def test_garbled_regulator_table_fails(tmp_path):
    path = tmp_path / "regulator.txt"
    write_table(path, regulator_table())
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(waves.WaveError, match="garbled"):
        model.read_regulator(path)


def test_regulator_table_without_ramp_done_fails(tmp_path):
    path = tmp_path / "regulator.txt"
    table = regulator_table()
    del table["v(ramp_done)"]
    write_table(path, table)
    with pytest.raises(waves.WaveError, match="lacks v\\(ramp_done\\)"):
        model.read_regulator(path)
