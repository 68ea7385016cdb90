# ==============================================================================
# test_chain.py    Release and regulation figures of the chain bench
# ==============================================================================

import numpy as np
import pytest

from leprect import chain, waves

STEP = 1e-9


def run(release=300e-9, fall=None, vout_end=1.2, load=100e-6, por_start=0.0, bias_start=0.25e-6, stop=1.8e-6, rf_on=20e-9):
    """A made-up run: RF on, por_n rising at the release, vout settling to vout_end."""
    time = np.arange(0, stop + STEP / 2, STEP)
    por = np.where(time >= release, 1.2, por_start)
    if fall is not None:
        por = np.where(time >= fall, 0.0, por)
    vout = np.where(time < release + 200e-9, 1.1, vout_end)
    current = np.where(por >= 0.6, load, 0.0)
    envelope = np.clip((time - rf_on) / 10e-9, 0, 1)
    bias = np.full_like(time, 0.25e-6)
    bias[0] = bias_start
    rail = np.clip(1.38 + time * 0.2e6, 0, 1.6)
    return {"time": time, "v(vout)": vout, "v(por_n)": por, "iload": current, "v(env)": envelope, "ibias": bias,
            "v(vrect)": rail}


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_ready_time_counts_from_rf_on():
    found = chain.figures(run())
    assert found["t_ready_us"] == pytest.approx(0.5 - 0.02 + 0.001, abs=2e-3)
    assert found["vout_v"] == pytest.approx(1.2)


def test_later_settling_gives_a_later_ready_time():
    early = chain.figures(run(release=300e-9))["t_ready_us"]
    late = chain.figures(run(release=900e-9))["t_ready_us"]
    assert late == pytest.approx(early + 0.6, abs=2e-3)


def test_output_outside_window_keeps_vout_but_not_ready():
    found = chain.figures(run(vout_end=1.26))
    assert found["vout_v"] == pytest.approx(1.26)
    assert "t_ready_us" not in found


def test_por_that_falls_after_release_withholds_both():
    with pytest.raises(chain.Withheld, match="falls again"):
        chain.figures(run(fall=1.2e-6))


def test_load_switched_off_withholds_both():
    with pytest.raises(chain.Withheld, match="load"):
        chain.figures(run(load=0.5e-6))


def test_load_under_100_ua_in_the_window_withholds_both():
    with pytest.raises(chain.Withheld, match="never draws 100 uA"):
        chain.figures(run(load=98e-6))
    table = run()
    table["iload"] = np.where(table["time"] >= 1.0e-6, 98e-6, table["iload"])
    with pytest.raises(chain.Withheld, match="98.0 uA with vout at 1.200 V"):
        chain.figures(table)


def test_load_under_100_ua_outside_the_window_is_allowed():
    table = run()
    early = (table["time"] >= 300e-9) & (table["time"] < 500e-9)
    table["iload"] = np.where(early, 95e-6, table["iload"])
    table["iload"][300] = 100e-6
    assert chain.figures(table)["vout_v"] == pytest.approx(1.2)


def test_load_current_sign_does_not_matter():
    assert chain.figures(run(load=-100e-6))["vout_v"] == pytest.approx(1.2)


def test_por_high_at_start_withholds():
    with pytest.raises(chain.Withheld, match="reset"):
        chain.figures(run(por_start=1.2))


def test_dead_bias_at_start_withholds():
    with pytest.raises(chain.Withheld, match="bias"):
        chain.figures(run(bias_start=0.01e-6))


def test_no_release_withholds():
    with pytest.raises(chain.Withheld, match="never rises"):
        chain.figures(run(release=5e-6))


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "chain.txt"
    write(path, run())
    assert chain.main(["chain", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "t_ready_us = " in printed and "vout_v = 1.2" in printed
    assert "por_n_t0_v = 0" in printed and "iref_t0_ua = 0.25" in printed
    assert "vrail_max_v = 1.6" in printed


def test_main_prints_the_highest_vout_wherever_it_falls(tmp_path, capsys):
    for spike in (400, 1500):
        table = run()
        table["v(vout)"] = table["v(vout)"].copy()
        table["v(vout)"][spike] = 1.43
        table["v(vout)"][1900 - spike] = 1.31
        path = tmp_path / f"chain_{spike}.txt"
        write(path, table)
        chain.main(["chain", str(path)])
        assert "vout_max_v = 1.43\n" in capsys.readouterr().out


def test_main_prints_no_figure_when_withheld(tmp_path, capsys):
    path = tmp_path / "chain.txt"
    write(path, run(fall=1.2e-6))
    chain.main(["chain", str(path)])
    printed = capsys.readouterr().out
    assert "vout_v =" not in printed and "t_ready_us =" not in printed


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        chain.main(["chain", str(tmp_path / "absent.txt")])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "chain.txt"
    path.write_text("time v(vout) v(por_n) iload v(env) ibias\n0 1.2 0 0 0 x\n1e-9 1.2 0 0 0 1\n2e-9 1 1 1 1 1\n")
    with pytest.raises(waves.WaveError):
        chain.main(["chain", str(path)])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "chain.txt"
    table = run()
    del table["ibias"]
    write(path, table)
    with pytest.raises(waves.WaveError):
        chain.main(["chain", str(path)])


def test_truncated_run_fails(tmp_path):
    path = tmp_path / "chain.txt"
    table = {name: values[:150] for name, values in run().items()}
    write(path, table)
    with pytest.raises(waves.WaveError):
        chain.main(["chain", str(path)])


def test_load_that_drops_out_after_release_withholds_both():
    table = run()
    table["iload"] = np.where(table["time"] >= 1.2e-6, 20e-6, table["iload"])
    with pytest.raises(chain.Withheld, match="load"):
        chain.figures(table)


def test_overshoot_at_release_does_not_hide_the_figures():
    table = run()
    table["iload"] = np.where((table["time"] >= 300e-9) & (table["time"] < 400e-9), 115e-6, table["iload"])
    assert chain.figures(table)["vout_v"] == pytest.approx(1.2)


def test_time_point_written_twice_is_read_once(tmp_path):
    path = tmp_path / "chain.txt"
    table = run()
    table = {name: np.append(values, values[-1]) for name, values in table.items()}
    write(path, table)
    assert len(waves.read(path)["time"]) == len(run()["time"])


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "chain.txt"
    table = run()
    table["time"] = table["time"].copy()
    table["time"][100] = table["time"][98]
    write(path, table)
    with pytest.raises(waves.WaveError):
        waves.read(path)


# ---------------------------------------------------------------- lowest vout after the release

def test_lowest_vout_after_release_is_read():
    table = run()
    table["v(vout)"][1000] = 0.97
    assert chain.figures(table)["vout_min_v"] == pytest.approx(0.97, abs=1e-9)


def test_lowest_vout_starts_at_the_release_sample():
    table = run(release=300e-9)
    table["v(vout)"][100] = 0.70
    table["v(vout)"][299] = 0.80
    table["v(vout)"][300] = 1.03
    assert chain.figures(table)["vout_min_v"] == pytest.approx(1.03, abs=1e-9)


def test_lowest_vout_takes_the_deeper_dip_in_either_order():
    for early, late in ((1.02, 0.98), (0.98, 1.02)):
        table = run()
        table["v(vout)"][600] = early
        table["v(vout)"][1400] = late
        assert chain.figures(table)["vout_min_v"] == pytest.approx(0.98, abs=1e-9)


def test_lowest_vout_is_kept_when_ready_is_withheld(tmp_path, capsys):
    path = tmp_path / "chain.txt"
    write(path, run(vout_end=1.26))
    chain.main(["chain", str(path)])
    printed = capsys.readouterr().out
    assert "vout_min_v = 1.1\n" in printed and "t_ready_us =" not in printed


def test_lowest_vout_is_withheld_without_a_real_release(tmp_path, capsys):
    path = tmp_path / "chain.txt"
    write(path, run(fall=1.2e-6))
    chain.main(["chain", str(path)])
    printed = capsys.readouterr().out
    assert "chain figures withheld: por_n falls again" in printed and "vout_min_v" not in printed


def test_missing_or_garbled_vout_fails(tmp_path):
    table = run()
    del table["v(vout)"]
    path = tmp_path / "missing.txt"
    write(path, table)
    with pytest.raises(waves.WaveError):
        chain.main(["chain", str(path)])
    path = tmp_path / "garbled.txt"
    write(path, run())
    lines = path.read_text().split("\n")
    words = lines[1000].split()
    words[1] = "1.2.0"
    lines[1000] = " ".join(words)
    path.write_text("\n".join(lines))
    with pytest.raises(waves.WaveError):
        chain.main(["chain", str(path)])
