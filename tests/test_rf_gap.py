# ==============================================================================
# test_rf_gap.py    Ride-through and restart figures of the RF-gap bench
# ==============================================================================

import numpy as np
import pytest

from leprect import rf_gap, waves
from tests.test_chain import write

STEP = 1e-9


def run(release=300.5e-9, fall=1.5005e-6, again=6.4005e-6, lost=1.1e-6, back=6.1e-6, stop=7.6e-6):
    """A made-up run: RF on at 20 ns, lost at lost and back at back, por_n high from release to fall and from again.

    vout sags at 0.1 V/us while the RF is off and climbs back at 1 V/us; the
    rail falls at 0.2 V/us."""
    time = np.arange(0, stop + STEP / 2, STEP)
    envelope = np.clip((time - 20e-9) / 10e-9, 0, 1)
    envelope = np.where(time > lost, np.clip(1 - (time - lost) / 10e-9, 0, 1), envelope)
    envelope = np.where(time > back, np.clip((time - back) / 10e-9, 0, 1), envelope)
    high = (time >= release) & ((time < fall) | (time >= again))
    por = np.where(high, 1.2, 0.0)
    sag = 1.2 - 0.1e6 * np.clip(time - lost, 0, back - lost)
    vout = np.minimum(sag + 1e6 * np.clip(time - back, 0, None), 1.2)
    rail = np.clip(1.7 - np.clip(time - lost, 0, None) * 0.2e6, 0.8, 1.7)
    return {"time": time, "v(vout)": vout, "v(por_n)": por, "v(vrect)": rail, "v(env)": envelope}


def test_figures_of_a_whole_run():
    table = run()
    table["v(vout)"][7000] = 0.98
    table["v(vout)"][-1] = 1.21
    found, missing = rf_gap.figures(table)
    assert missing == []
    # por_n crosses 0.6 V halfway between the samples at 1.500 and 1.501 us,
    # and rises halfway between 6.400 and 6.401 us
    assert found["ride_through_us"] == pytest.approx(0.4005, abs=1e-6)
    assert found["vrail_fall_v"] == pytest.approx(1.7 - 0.2 * 0.4005, abs=1e-6)
    assert found["vout_fall_v"] == pytest.approx(1.2 - 0.1 * 0.4005, abs=1e-6)
    assert found["vout_release2_v"] == pytest.approx(0.7 + 0.3005, abs=1e-6)
    assert found["vout_min2_v"] == pytest.approx(0.98, abs=1e-9)
    assert found["vout_end_v"] == pytest.approx(1.21, abs=1e-9)


def test_ride_through_counts_from_the_start_of_the_fall():
    early = rf_gap.figures(run(lost=1.1e-6))[0]["ride_through_us"]
    late = rf_gap.figures(run(lost=1.3e-6))[0]["ride_through_us"]
    assert early - late == pytest.approx(0.2, abs=1e-6)


def test_lowest_vout_counts_from_the_second_release():
    table = run()
    table["v(vout)"][6000] = 0.5
    table["v(vout)"][6400] = 0.9
    table["v(vout)"][6401] = 0.95
    assert rf_gap.figures(table)[0]["vout_min2_v"] == pytest.approx(0.95, abs=1e-9)


def test_lowest_vout_takes_the_deeper_dip_in_either_order():
    for early, late in ((0.96, 0.92), (0.92, 0.96)):
        table = run()
        table["v(vout)"][6600] = early
        table["v(vout)"][7200] = late
        assert rf_gap.figures(table)[0]["vout_min2_v"] == pytest.approx(0.92, abs=1e-9)


def test_no_fall_prints_a_line_and_no_fall_figures(tmp_path, capsys):
    path = tmp_path / "rf_gap.txt"
    write(path, run(fall=9e-6))
    rf_gap.main(["rf_gap", str(path)])
    printed = capsys.readouterr().out
    assert "rf_gap: por_n does not fall after the RF is lost" in printed
    assert "vout_end_v = 1.2" in printed
    assert "vout_fall_v" not in printed and "ride_through_us" not in printed and "vout_min2_v" not in printed


def test_no_second_release_prints_a_line(tmp_path, capsys):
    path = tmp_path / "rf_gap.txt"
    write(path, run(again=9e-6))
    rf_gap.main(["rf_gap", str(path)])
    printed = capsys.readouterr().out
    assert "no second release" in printed and "ride_through_us = " in printed
    assert "vout_release2_v" not in printed and "vout_min2_v" not in printed


def test_rise_before_the_rf_returns_is_no_second_release():
    found, missing = rf_gap.figures(run(again=3e-6))
    assert "vout_release2_v" not in found and "before the RF returns" in missing[0]


def test_fall_before_the_rf_is_lost_withholds():
    with pytest.raises(rf_gap.Withheld, match="before the RF is lost"):
        rf_gap.figures(run(fall=0.9e-6))


def test_no_first_release_withholds():
    with pytest.raises(rf_gap.Withheld, match="does not rise"):
        rf_gap.figures(run(release=1.2e-6))


def test_missing_or_garbled_column_fails(tmp_path):
    table = run()
    del table["v(vrect)"]
    path = tmp_path / "missing.txt"
    write(path, table)
    with pytest.raises(waves.WaveError):
        rf_gap.main(["rf_gap", str(path)])
    path = tmp_path / "garbled.txt"
    write(path, run())
    lines = path.read_text().split("\n")
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(waves.WaveError):
        rf_gap.main(["rf_gap", str(path)])
