# ==============================================================================
# cold_start.py    Start-sequence figures of the cold-start bench
# ==============================================================================
"""Reads the cold-start bench's waveforms and prints the start sequence's figures.

Usage, from the project root: PYTHONPATH=. python3 doc/attempts/ldo_startup_6/cold_start.py WAVE_FILE

In commit 5789df2 this was leprect/cold_start.py, the post script of the
cold_start bench, which read $SIGNOFF_DIR/cold_start.txt. The product's
cold_start bench writes no rail_low or ramp_done, so it is kept here with
the attempt's cells.

inrush_ua is 200 pF times the steepest rise of vout before por_n rises,
each slope taken over 10 ns so that the RF ripple and single time steps do
not count. rail_resets counts the rises of rail_low after its first fall,
to the end of the run. t_ramp_done_us is the first time after that fall
at which ramp_done is high. vout_ramp_v_per_us is the mean slope of vout from 0.4 to
1.0 V. A figure the run cannot give is withheld with its reason.
"""

import os
import sys
from pathlib import Path

import numpy as np

from leprect import waves

# ---------------------------------------------------------------- limits of the measurement

C_OUT = 200e-12                    # F, the regulator's output capacitor
SLOPE_WINDOW = 10e-9               # s
LOGIC_HIGH = 0.6                   # V, half a logic level at the lowest rail of interest
RAMP_FROM, RAMP_TO = 0.4, 1.0      # V, vout span of the ramp rate
NAMES = ("time", "v(vout)", "v(por_n)", "v(xdut.rail_low)", "v(xdut.ramp_done)")


def _rises(flags):
    """Indices at which a boolean waveform goes from false to true."""
    return np.flatnonzero(~flags[:-1] & flags[1:]) + 1


def _first(flags):
    found = np.flatnonzero(flags)
    return int(found[0]) if found.size else None


def steepest_rise(time, values, window):
    """Largest rise of values over any span of the given length, divided by it."""
    if time[-1] - time[0] < window:
        raise waves.WaveError("the run is shorter than the slope window")
    later = np.interp(time + window, time, values)
    usable = time + window <= time[-1]
    return float(((later - values)[usable]).max() / window)


def figures(table):
    """{figure: value} of one run, and the reasons of the figures withheld."""
    time, vout = table["time"], table["v(vout)"]
    por = table["v(por_n)"] >= LOGIC_HIGH
    rail_low = table["v(xdut.rail_low)"] >= LOGIC_HIGH
    ramp_done = table["v(xdut.ramp_done)"] >= LOGIC_HIGH
    found, withheld = {}, []

    release = _first(por)
    end = release if release is not None else len(time) - 1
    if release is None:
        withheld.append("por_n never rises, so inrush_ua and rail_resets cover the whole run")
    else:
        found["t_release_us"] = time[release] * 1e6
    if end > 1:
        found["inrush_ua"] = C_OUT * steepest_rise(time[:end + 1], vout[:end + 1], SLOPE_WINDOW) * 1e6

    falls = _rises(~rail_low)
    if falls.size:
        found["rail_resets"] = float(np.sum(_rises(rail_low) > falls[0]))
        done = _first(ramp_done[falls[0]:])
        if done is None:
            withheld.append("ramp_done is never high after rail_low falls")
        else:
            found["t_ramp_done_us"] = time[falls[0] + done] * 1e6
    else:
        withheld.append("rail_low never falls")

    start, stop = _first(vout >= RAMP_FROM), _first(vout >= RAMP_TO)
    if start is None or stop is None or stop <= start:
        withheld.append(f"vout does not ramp from {RAMP_FROM} to {RAMP_TO} V")
    else:
        found["vout_ramp_v_per_us"] = (vout[stop] - vout[start]) / (time[stop] - time[start]) * 1e-6
    return found, withheld


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."), "cold_start.txt")
    found, withheld = figures(waves.read(path, NAMES))
    for reason in withheld:
        print(f"cold_start figure withheld: {reason}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
