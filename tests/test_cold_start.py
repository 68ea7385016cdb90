# ==============================================================================
# test_cold_start.py    Start-sequence figures of the cold-start bench
# ==============================================================================

import numpy as np
import pytest

from leprect import cold_start, waves
from tests.test_chain import write

STEP = 1e-9


def run(slope=0.5e6, resets=(), done_at=2.5e-6, release=3.0e-6, stop=4.0e-6, step_at=None):
    """A made-up start: rail_low falls at 0.5 us, vout ramps at slope, por_n rises at the release."""
    time = np.arange(0, stop + STEP / 2, STEP)
    rail_low = np.where((time > 0.1e-6) & (time < 0.5e-6), 1.5, 0.0)
    for start in resets:
        rail_low = np.where((time >= start) & (time < start + 50e-9), 1.5, rail_low)
    vout = np.clip((time - 0.5e-6) * slope, 0, 1.2)
    if step_at is not None:
        vout = np.where(time >= step_at, np.minimum(vout + 0.1, 1.2), vout)
    return {"time": time, "v(vout)": vout, "v(por_n)": np.where(time >= release, 1.2, 0.0),
            "v(xdut.rail_low)": rail_low, "v(xdut.ramp_done)": np.where(time >= done_at, 1.5, 0.0)}


def test_steady_ramp_gives_its_rate_and_inrush():
    found, withheld = cold_start.figures(run())
    assert not withheld
    assert found["vout_ramp_v_per_us"] == pytest.approx(0.5, rel=1e-3)
    assert found["inrush_ua"] == pytest.approx(100, rel=1e-2)
    assert found["rail_resets"] == 0
    assert found["t_release_us"] == pytest.approx(3.0)
    assert found["t_ramp_done_us"] == pytest.approx(2.5)


def test_a_jump_of_vout_shows_as_inrush():
    found, _ = cold_start.figures(run(step_at=1.0e-6))
    assert found["inrush_ua"] == pytest.approx(200e-12 * 0.1 / 10e-9 * 1e6 + 100, rel=0.05)


def test_resets_after_the_first_fall_are_counted():
    found, _ = cold_start.figures(run(resets=(1.0e-6, 1.5e-6, 3.5e-6)))
    assert found["rail_resets"] == 3


def test_no_release_withholds_its_time():
    found, withheld = cold_start.figures(run(release=9e-6))
    assert "t_release_us" not in found
    assert any("por_n never rises" in reason for reason in withheld)


def test_missing_column_is_an_error(tmp_path):
    table = run()
    del table["v(xdut.ramp_done)"]
    write(tmp_path / "cold_start.txt", table)
    with pytest.raises(waves.WaveError, match="lacks"):
        cold_start.main(["cold_start", str(tmp_path / "cold_start.txt")])


def test_garbled_file_is_an_error(tmp_path):
    path = tmp_path / "cold_start.txt"
    write(path, run())
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(waves.WaveError, match="garbled"):
        cold_start.main(["cold_start", str(path)])
