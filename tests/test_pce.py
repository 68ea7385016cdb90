# ==============================================================================
# test_pce.py    PCE of the pce bench over whole RF cycles
# ==============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

from leprect import pce, waves

CASES = Path(__file__).resolve().parent / "cases"
DECK = CASES / "pce_deck.spice"
FREQ = 2.4e9
PERIOD = 1 / FREQ
TSETTLE = 20e-9
NCYCLES = 48
STOP = TSETTLE + NCYCLES * PERIOD
RAIL = 1.45
RIPPLE = 0.02
PARAMETERS = {"freq": FREQ, "prf_dbm": 0.0, "tsettle": TSETTLE, "ncycles": NCYCLES}


def resistor(power, stop=STOP + 5e-9, before=3.0, after=2.0, carrier=3e-3, drift=0.0, seed=1):
    """A rail with RF ripple feeding a resistor that takes `power` inside the window.

    Before settling and after the window the resistor takes other powers, and
    a large current at the carrier averages out over whole cycles only.
    """
    generator = np.random.default_rng(seed)
    time = np.unique(np.concatenate((np.linspace(0, stop, 40001), generator.uniform(0, stop, 20000))))
    phase = 2 * np.pi * FREQ * time
    voltage = RAIL + RIPPLE * np.sin(phase)
    resistance = (RAIL ** 2 + RIPPLE ** 2 / 2) / abs(power)
    scale = np.where(time < TSETTLE, before, np.where(time > STOP, after, 1.0))
    scale = scale * (1 + drift * (time - TSETTLE) / (STOP - TSETTLE))
    current = np.sign(power) * scale * voltage / resistance + carrier * np.cos(phase)
    return {"time": time, "v(vrect)": voltage, "irail": current}


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


# ---------------------------------------------------------------- known answers

def test_resistor_of_known_power():
    found = pce.figures(resistor(250e-6), **PARAMETERS)
    assert found["pce_pct"] == pytest.approx(25.0, rel=0.01)
    assert found["prail_uw"] == pytest.approx(250.0, rel=0.01)
    assert found["vrail_v"] == pytest.approx(RAIL, abs=1e-3)


def test_available_power_follows_dbm():
    found = pce.figures(resistor(250e-6), **(PARAMETERS | {"prf_dbm": 3.0}))
    assert found["pce_pct"] == pytest.approx(25.0 / 10 ** 0.3, rel=0.01)


def test_twice_the_power_reads_twice():
    once = pce.figures(resistor(150e-6), **PARAMETERS)["pce_pct"]
    twice = pce.figures(resistor(300e-6), **PARAMETERS)["pce_pct"]
    assert once == pytest.approx(15.0, rel=0.01)
    assert twice == pytest.approx(30.0, rel=0.01)


def test_rail_that_supplies_power_reads_negative():
    found = pce.figures(resistor(-250e-6), **PARAMETERS)
    assert found["pce_pct"] == pytest.approx(-25.0, rel=0.01)


def test_window_starts_at_settling_and_ends_after_its_cycles():
    early = resistor(250e-6, before=0.2, after=1.0)
    late = resistor(250e-6, before=1.0, after=0.2)
    assert pce.figures(early, **PARAMETERS)["pce_pct"] == pytest.approx(25.0, rel=0.01)
    assert pce.figures(late, **PARAMETERS)["pce_pct"] == pytest.approx(25.0, rel=0.01)


def test_carrier_current_cancels_over_whole_cycles_only():
    table = resistor(250e-6, carrier=3e-3)
    assert pce.figures(table, **PARAMETERS)["pce_pct"] == pytest.approx(25.0, rel=0.01)
    power = table["v(vrect)"] * table["irail"]
    half_over = 100 * pce.mean(table["time"], power, TSETTLE, STOP + PERIOD / 2) / 1e-3
    assert abs(half_over - 25.0) > 0.25


def test_halves_of_a_drifting_run_differ():
    found = pce.figures(resistor(250e-6, drift=0.1), **PARAMETERS)
    assert found["pce_first_pct"] == pytest.approx(25.0 * 1.025, rel=0.005)
    assert found["pce_second_pct"] == pytest.approx(25.0 * 1.075, rel=0.005)


# ---------------------------------------------------------------- parameters

def test_parameters_come_from_the_deck():
    assert pce.parameters(DECK, {}) == PARAMETERS


def test_signoff_variables_override_the_deck():
    assert pce.parameters(DECK, {"SIGNOFF_PRF_DBM": "6", "SIGNOFF_TSETTLE": "30n"})["prf_dbm"] == 6.0
    assert pce.parameters(DECK, {"SIGNOFF_TSETTLE": "30n"})["tsettle"] == pytest.approx(30e-9)


def test_deck_without_a_parameter_fails(tmp_path):
    deck = tmp_path / "short.spice"
    deck.write_text("* short\n.param prf_dbm=0 freq=2.4e9 tsettle=20n\n.end\n")
    with pytest.raises(waves.WaveError, match="ncycles"):
        pce.parameters(deck, {})


def test_missing_deck_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        pce.parameters(tmp_path / "absent.spice", {})


# ---------------------------------------------------------------- bad runs

def test_truncated_waveform_fails(tmp_path):
    table = resistor(250e-6, stop=STOP - 3 * PERIOD)
    with pytest.raises(waves.WaveError, match="45 whole cycles"):
        pce.measure(DECK, write(tmp_path / "pce.txt", table), {})


def test_waveform_starting_late_fails():
    table = resistor(250e-6)
    late = {name: values[table["time"] > TSETTLE + PERIOD] for name, values in table.items()}
    with pytest.raises(waves.WaveError, match="after the settling"):
        pce.figures(late, **PARAMETERS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        pce.measure(DECK, tmp_path / "pce.txt", {})


def test_garbled_file_fails():
    with pytest.raises(waves.WaveError):
        pce.measure(DECK, CASES / "pce_garbled.txt", {})


def test_file_without_the_rail_current_fails():
    with pytest.raises(waves.WaveError, match="irail"):
        pce.measure(DECK, CASES / "pce_no_current.txt", {})


def test_unsettled_run_fails(tmp_path):
    with pytest.raises(pce.Unsettled):
        pce.measure(DECK, write(tmp_path / "pce.txt", resistor(250e-6, drift=0.1)), {})


def test_command_prints_the_figure(tmp_path, capsys):
    write(tmp_path / "pce.txt", resistor(250e-6))
    assert pce.main([str(DECK), str(tmp_path / "pce.txt")]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(lines["pce_pct"]) == pytest.approx(25.0, rel=0.01)


def test_command_fails_without_its_file(tmp_path):
    assert pce.main([str(DECK), str(tmp_path / "pce.txt")]) == 1


# ---------------------------------------------------------------- through ngspice

def test_ngspice_table_of_a_resistor(tmp_path):
    """A 2.9 V source behind 8.41 kohm feeds the held rail 250 uW, with RF on the rail."""
    (tmp_path / "resistor.sp").write_text("\n".join([
        "* resistor into a held rail",
        "vsource top 0 2.9",
        "rfeed top vrect 8.41k",
        "vhold vrect hold 1.45",
        "vripple hold 0 sin(0 20m 2.4g)",
        ".tran 2p 45n 0 2p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let irail = i(vhold)",
        "wrdata pce.txt v(vrect) irail",
        ".endc",
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", "resistor.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = pce.measure(DECK, tmp_path / "pce.txt", {})
    expected = 1.45 * (2.9 - 1.45) / 8.41e3 - 0.02 ** 2 / 2 / 8.41e3
    assert found["pce_pct"] == pytest.approx(100 * expected / 1e-3, rel=0.01)
