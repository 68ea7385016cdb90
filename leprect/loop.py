# ==============================================================================
# loop.py    Loop gain and phase margin of the regulator
# ==============================================================================
"""Reads ldo_loop's AC tables and prints the regulator's phase margin.

Usage: python3 -m leprect.loop [FOLDER]   (default $SIGNOFF_DIR)

The loop is opened between the divider tap (fb) and the OTA's input (fbin)
and driven twice: by a series voltage source, then by a current into fbin.
Middlebrook's combination of the two ratios gives the loop gain with the
loading of both sides included. pm_deg is the lower margin of the two rail
states, held at vdd and held by the limiter.
"""

import os
import sys
from pathlib import Path

import numpy as np

from leprect.waves import WaveError

STATES = ("held", "lim")
LEVELS = ("v(vrect)", "v(vout)", "v(xldo.oa)", "v(xldo.pg)")
VOUT_RANGE = (0.9, 1.5)            # V, a regulating output at any corner and load
VOLTAGES = ("v(fb)", "v(fbin)", "v(xldo.oa)", "v(xldo.pg)", "v(vout)")
CURRENTS = ("i(vinj)",)


def read(path, names):
    """(frequency, {name: complex array}) of one AC wrdata table, whose complex vectors take two columns."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no AC table {path}")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path} holds no AC sweep")
    header = [name.lower() for name in lines[0].split()]
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path} is garbled: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise WaveError(f"{path} has rows of another width than its header")
    if not np.all(np.isfinite(rows)):
        raise WaveError(f"{path} holds a value that is not finite")
    if header[0] != "frequency" or np.any(np.diff(rows[:, 0]) <= 0) or rows[0, 0] <= 0:
        raise WaveError(f"{path} is not a rising AC sweep")
    found = {}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 >= len(header) or header[column + 1] != name:
            raise WaveError(f"{path}: {name} has no imaginary column")
        found[name] = rows[:, column] + 1j * rows[:, column + 1]
        column += 2
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveError(f"{path} lacks {', '.join(missing)}")
    return rows[:, 0], found


def operating_point(path):
    """{node: volts} of one rail state, checked for a regulating loop.

    The resistor models have false roots (vout under ground, an OTA output
    under vss), and a loop gain taken about one is meaningless."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no operating point {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            found[name.strip().lower()] = float(value)
        except ValueError:
            raise WaveError(f"{path} is garbled: {line.strip()}") from None
    missing = [name for name in LEVELS if name not in found]
    if missing:
        raise WaveError(f"{path} lacks {', '.join(missing)}")
    rail, vout = found["v(vrect)"], found["v(vout)"]
    if not VOUT_RANGE[0] <= vout <= min(VOUT_RANGE[1], rail):
        raise WaveError(f"{path}: vout {vout:.3f} V on a {rail:.3f} V rail is not a regulating operating point")
    for name in ("v(xldo.oa)", "v(xldo.pg)"):
        if not 0 <= found[name] <= rail:
            raise WaveError(f"{path}: {name} {found[name]:.3f} V lies outside the {rail:.3f} V rail")
    return found


def loop_gain(tap_v, input_v, vinj_i):
    """Loop gain from the two injections.

    tap_v and input_v are fb and fbin under the voltage injection; vinj_i is
    ngspice's current through the series source (fbin to fb) under a unit
    current into fbin."""
    voltage_ratio = -tap_v / input_v
    returned = -vinj_i
    current_ratio = -returned / (1 + returned)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def _crossing(frequency, values, level):
    """Log-interpolated frequencies where values cross level, in either direction."""
    above = values > level
    found = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        share = (level - values[index]) / (values[index + 1] - values[index])
        found.append(float(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index]))))
    return found


def _at(frequency, values, where):
    return float(np.interp(np.log(where), np.log(frequency), values))


def margins(frequency, gain):
    """Crossover, phase margin and gain margin of a loop gain.

    The phase margin is the lowest over every unity crossing. The gain margin
    is taken where the phase first reaches -180 degrees, and is None if it
    never does within the sweep."""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 0:
        raise WaveError(f"the loop gain is {magnitude[0]:.1f} dB at {frequency[0]:g} Hz, under unity")
    if abs(phase[0]) > 90:
        raise WaveError(f"the loop gain's phase is {phase[0]:.1f} degrees at {frequency[0]:g} Hz: the feedback is not negative")
    crossings = _crossing(frequency, magnitude, 0.0)
    if not crossings:
        raise WaveError("the loop gain never falls to unity within the sweep")
    found = [(180 + _at(frequency, phase, where), where) for where in crossings]
    margin, crossover = min(found)
    turns = _crossing(frequency, phase, -180.0)
    gain_margin = -_at(frequency, magnitude, turns[0]) if turns else None
    return {"fc_hz": crossover, "pm_deg": margin, "gm_db": gain_margin}


def stage_phases(frequency, voltages, where):
    """Phase of OTA, follower, output stage and divider tap at a frequency, from their low-frequency values."""
    ratios = {
        "ota": voltages["v(xldo.oa)"] / voltages["v(fbin)"],
        "fol": voltages["v(xldo.pg)"] / voltages["v(xldo.oa)"],
        "out": voltages["v(vout)"] / voltages["v(xldo.pg)"],
        "tap": voltages["v(fb)"] / voltages["v(vout)"],
    }
    found = {}
    for name, ratio in ratios.items():
        phase = np.degrees(np.unwrap(np.angle(ratio)))
        found[name] = _at(frequency, phase - phase[0], where)
    return found


def state(folder, name):
    """Margins, stage phases and operating point of one rail state."""
    levels = operating_point(Path(folder, f"loop_{name}_op.txt"))
    frequency, voltages = read(Path(folder, f"loop_{name}_v.txt"), VOLTAGES)
    current_frequency, currents = read(Path(folder, f"loop_{name}_i.txt"), CURRENTS)
    if current_frequency.shape != frequency.shape or not np.allclose(current_frequency, frequency):
        raise WaveError(f"the {name} runs were swept at different frequencies")
    gain = loop_gain(voltages["v(fb)"], voltages["v(fbin)"], currents["i(vinj)"])
    found = margins(frequency, gain)
    found["stages"] = stage_phases(frequency, voltages, found["fc_hz"])
    found["vout_v"] = levels["v(vout)"]
    return found


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    found = {name: state(folder, name) for name in STATES}
    for name in STATES:
        print(f"vout_{name}_v = {found[name]['vout_v']:.6g}")
        print(f"pm_{name}_deg = {found[name]['pm_deg']:.6g}")
        print(f"fc_{name}_hz = {found[name]['fc_hz']:.6g}")
        if found[name]["gm_db"] is None:
            print(f"ldo_loop {name}: the phase does not reach -180 degrees within the sweep")
        else:
            print(f"gm_{name}_db = {found[name]['gm_db']:.6g}")
        for stage, value in found[name]["stages"].items():
            print(f"ph_{stage}_{name}_deg = {value:.6g}")
    print(f"pm_deg = {min(found[name]['pm_deg'] for name in STATES):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
