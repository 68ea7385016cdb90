# ==============================================================================
# test_loop.py    Loop gain and phase margin of the regulator bench
# ==============================================================================

import numpy as np
import pytest

from leprect import loop
from leprect.waves import WaveError

FREQUENCY = np.logspace(1, 9, 321)


def two_pole(gain, first, second):
    """Loop gain with two real poles, and its phase margin worked out by bisection on the magnitude."""
    s = 2j * np.pi * FREQUENCY

    def value(f):
        return gain / ((1 + 1j * f / first) * (1 + 1j * f / second))

    low, high = 1.0, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(value(middle)) > 1 else (low, middle)
    margin = 180 - np.degrees(np.arctan(low / first) + np.arctan(low / second))
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second))), low, margin


def injections(gain, source_impedance, load_impedance):
    """What the bench records for a loop gain whose break point has a source (fb) and a load (fbin) impedance.

    The forward side drives fb with -drive times fbin behind source_impedance,
    and fbin is loaded by load_impedance alone, so the loop gain is drive
    times load_impedance over the sum of the two."""
    drive = gain * (source_impedance + load_impedance) / load_impedance
    voltage_ratio = drive + source_impedance / load_impedance
    input_v = 1 / (1 + voltage_ratio)
    tap_v = -voltage_ratio * input_v
    node = 1 / (1 / load_impedance + (drive + 1) / source_impedance)
    vinj_i = (drive + 1) * node / source_impedance
    return tap_v, input_v, vinj_i


def loading():
    """A 600 kohm tap with 50 fF across it, into a 150 fF gate: heavy loading near 1 MHz."""
    s = 2j * np.pi * FREQUENCY
    return 600e3 / (1 + s * 600e3 * 50e-15), 1 / (s * 150e-15)


def test_combination_returns_the_loop_gain_under_heavy_loading():
    gain, _, _ = two_pole(300, 1e3, 2e6)
    source, load = loading()
    combined = loop.loop_gain(*injections(gain, source, load))
    assert np.allclose(combined, gain, rtol=1e-9, atol=1e-12)
    tap_v, input_v, _ = injections(gain, source, load)
    assert not np.allclose(-tap_v / input_v, gain, rtol=0.05)


def test_phase_margin_of_a_two_pole_loop():
    gain, crossover, margin = two_pole(300, 1e3, 2e6)
    found = loop.margins(FREQUENCY, gain)
    assert found["fc_hz"] == pytest.approx(crossover, rel=0.01)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert found["gm_db"] is None


def test_twice_the_gain_lowers_the_margin():
    _, _, margin = two_pole(300, 1e3, 2e6)
    doubled, crossover, doubled_margin = two_pole(600, 1e3, 2e6)
    found = loop.margins(FREQUENCY, doubled)
    assert found["pm_deg"] == pytest.approx(doubled_margin, abs=0.2)
    assert found["pm_deg"] < margin - 5


def test_gain_margin_of_a_three_pole_loop():
    s = 2j * np.pi * FREQUENCY
    pole = 1e5
    gain = 2 / (1 + s / (2 * np.pi * pole)) ** 3
    found = loop.margins(FREQUENCY, gain)
    # three equal poles reach -180 degrees at sqrt(3) times the pole, where |T| = gain / 8
    assert found["gm_db"] == pytest.approx(20 * np.log10(4), abs=0.05)


def test_swapped_injection_reads_a_wrong_margin():
    gain, _, margin = two_pole(300, 1e3, 2e6)
    source, load = loading()
    tap_v, input_v, vinj_i = injections(gain, source, load)
    swapped = loop.loop_gain(input_v, tap_v, vinj_i)
    try:
        found = loop.margins(FREQUENCY, swapped)
    except WaveError:
        return
    assert abs(found["pm_deg"] - margin) > 5


def test_positive_feedback_fails():
    gain, _, _ = two_pole(300, 1e3, 2e6)
    with pytest.raises(WaveError, match="not negative"):
        loop.margins(FREQUENCY, -gain)


def test_loop_under_unity_fails():
    gain, _, _ = two_pole(0.5, 1e3, 2e6)
    with pytest.raises(WaveError, match="under unity"):
        loop.margins(FREQUENCY, gain)


def test_lowest_margin_of_several_crossings():
    s = 2j * np.pi * FREQUENCY
    # through unity, back above it between two zeros, and through it again
    gain = 30 * (1 + s / (2 * np.pi * 1e4)) ** 2 / ((1 + s / (2 * np.pi * 1e2)) * (1 + s / (2 * np.pi * 3e5)) ** 2
                                                   * (1 + s / (2 * np.pi * 1e8)))
    magnitude = np.abs(gain)
    assert np.count_nonzero(np.diff(magnitude > 1)) == 3
    found = loop.margins(FREQUENCY, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = np.flatnonzero(np.diff(magnitude > 1))
    assert found["pm_deg"] == pytest.approx(min(180 + phase[crossings]), abs=1.5)


# ---------------------------------------------------------------- tables and the worse state

def write(path, names, columns):
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    rows = [" ".join([f"{FREQUENCY[index]:.10e}"]
                     + [f"{value.real:.10e} {value.imag:.10e}" for value in (column[index] for column in columns)])
            for index in range(len(FREQUENCY))]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


LEVELS = "v(vrect) = 1.450000e+00\nv(vout) = 1.200000e+00\nv(xldo.oa) = 5.500000e-01\nv(xldo.pg) = 7.600000e-01\n"


def bench_folder(folder, gains):
    source, load = loading()
    for name, gain in gains.items():
        (folder / f"loop_{name}_op.txt").write_text(LEVELS)
        tap_v, input_v, vinj_i = injections(gain, source, load)
        # stage voltages with a known phase each: OTA, follower and output stage
        s = 2j * np.pi * FREQUENCY
        oa = input_v * -10 / (1 + s / (2 * np.pi * 1e5))
        pg = oa * 0.9
        vout = tap_v * 2
        write(folder / f"loop_{name}_v.txt", loop.VOLTAGES, [tap_v, input_v, oa, pg, vout])
        write(folder / f"loop_{name}_i.txt", loop.CURRENTS, [vinj_i])


@pytest.mark.parametrize("worse", ["held", "lim"])
def test_pm_is_the_worse_state_in_either_order(tmp_path, capsys, worse):
    weak, _, weak_margin = two_pole(600, 1e3, 2e6)
    strong, _, strong_margin = two_pole(150, 1e3, 2e6)
    gains = {"held": weak if worse == "held" else strong, "lim": weak if worse == "lim" else strong}
    bench_folder(tmp_path, gains)
    assert loop.main(["loop", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["pm_deg"]) == pytest.approx(weak_margin, abs=0.2)
    better = "lim" if worse == "held" else "held"
    assert float(printed[f"pm_{better}_deg"]) == pytest.approx(strong_margin, abs=0.2)


def test_stage_phase_at_crossover(tmp_path):
    gain, crossover, _ = two_pole(300, 1e3, 2e6)
    bench_folder(tmp_path, {"held": gain, "lim": gain})
    found = loop.state(tmp_path, "held")
    assert found["stages"]["ota"] == pytest.approx(-np.degrees(np.arctan(crossover / 1e5)), abs=0.3)
    assert found["stages"]["fol"] == pytest.approx(0, abs=1e-6)


def test_missing_table_fails(tmp_path):
    gain, _, _ = two_pole(300, 1e3, 2e6)
    bench_folder(tmp_path, {"held": gain, "lim": gain})
    (tmp_path / "loop_lim_i.txt").unlink()
    with pytest.raises(WaveError, match="no AC table"):
        loop.main(["loop", str(tmp_path)])


def test_garbled_table_fails(tmp_path):
    gain, _, _ = two_pole(300, 1e3, 2e6)
    bench_folder(tmp_path, {"held": gain, "lim": gain})
    path = tmp_path / "loop_held_v.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError, match="garbled"):
        loop.main(["loop", str(tmp_path)])


def test_table_without_imaginary_column_fails(tmp_path):
    path = tmp_path / "loop_held_i.txt"
    path.write_text("frequency i(vinj)\n" + "\n".join(f"{f:.6e} 1.0" for f in FREQUENCY[:10]) + "\n")
    with pytest.raises(WaveError, match="imaginary"):
        loop.read(path, loop.CURRENTS)


def test_runs_at_different_frequencies_fail(tmp_path):
    gain, _, _ = two_pole(300, 1e3, 2e6)
    bench_folder(tmp_path, {"held": gain, "lim": gain})
    path = tmp_path / "loop_held_i.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(WaveError, match="different frequencies"):
        loop.state(tmp_path, "held")


@pytest.mark.parametrize("node, value, match", [("v(vout)", "2.069e+00", "regulating"),
                                                ("v(vout)", "-1.93e+00", "regulating"),
                                                ("v(xldo.oa)", "-8.94e-01", "outside"),
                                                ("v(xldo.pg)", "1.60e+00", "outside")])
def test_false_operating_point_fails(tmp_path, node, value, match):
    gain, _, _ = two_pole(300, 1e3, 2e6)
    bench_folder(tmp_path, {"held": gain, "lim": gain})
    path = tmp_path / "loop_lim_op.txt"
    lines = [f"{node} = {value}" if line.startswith(node + " ") else line for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError, match=match):
        loop.main(["loop", str(tmp_path)])


def test_missing_operating_point_fails(tmp_path):
    gain, _, _ = two_pole(300, 1e3, 2e6)
    bench_folder(tmp_path, {"held": gain, "lim": gain})
    path = tmp_path / "loop_held_op.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(WaveError, match="lacks v\\(xldo.oa\\)"):
        loop.main(["loop", str(tmp_path)])
