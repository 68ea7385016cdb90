# ==============================================================================
# chain.py    Release and regulation figures of the whole-chain bench
# ==============================================================================
"""Reads the chain bench's waveforms and prints t_ready_us, vout_v and vout_min_v.

Usage: python3 -m leprect.chain [WAVE_FILE]   (default $SIGNOFF_DIR/chain.txt)

The figures are withheld, with the reason printed, where the run does not
show a real release: the POR must be in reset and the bias conducting at
t = 0, and once por_n rises it must stay high to the end of the run, with
the load drawing at least 100 uA whenever vout is inside its window.
vout_min_v is the lowest vout from the release to the end of the run. The
highest vout and rail of the whole run are printed beside them.
"""

import os
import sys
from pathlib import Path

import numpy as np

from leprect import waves

# ---------------------------------------------------------------- limits of the measurement

POR_HIGH = 0.6                     # V, half the nominal output
BIAS_MIN = 0.1e-6                  # A, the bias is running
VOUT_LOW, VOUT_HIGH = 1.152, 1.248
LOAD_MIN = 100e-6                  # A, the always-on domain's draw with vout in its window
WINDOW = 100e-9                    # s, vout_v is the mean over the run's last 100 ns
NAMES = ("time", "v(vout)", "v(por_n)", "iload", "v(env)", "ibias", "v(vrect)")


class Withheld(Exception):
    """The run does not show what the figures measure."""


def _held_from(flags):
    """Index from which every flag to the end is true, or None."""
    if not flags[-1]:
        return None
    failing = np.flatnonzero(~flags)
    return int(failing[-1]) + 1 if failing.size else 0


def figures(table):
    """{figure: value} of one run; raises Withheld with the reason where the run shows no real release."""
    time, vout, por = table["time"], table["v(vout)"], table["v(por_n)"]
    load, envelope, bias = table["iload"], table["v(env)"], table["ibias"]
    if time[-1] - time[0] < 2 * WINDOW:
        raise waves.WaveError("the run is shorter than its measuring window")
    if por[0] >= POR_HIGH:
        raise Withheld(f"por_n is {por[0]:.3f} V at t = 0, not in reset")
    if abs(bias[0]) < BIAS_MIN:
        raise Withheld(f"the bias reference is {abs(bias[0]) * 1e6:.3f} uA at t = 0")
    rf = np.flatnonzero(envelope > 0)
    if not rf.size:
        raise Withheld("RF never comes on")
    rf_on = time[max(rf[0] - 1, 0)]
    high = por >= POR_HIGH
    released = np.flatnonzero(high & (time > rf_on))
    if not released.size:
        raise Withheld("por_n never rises")
    release = released[0]
    if not np.all(high[release:]):
        fall = release + int(np.flatnonzero(~high[release:])[0])
        raise Withheld(f"por_n falls again at {time[fall] * 1e6:.3f} us after rising at {time[release] * 1e6:.3f} us")
    drawing = np.abs(load) >= LOAD_MIN
    inside = (vout >= VOUT_LOW) & (vout <= VOUT_HIGH)
    on = np.flatnonzero(drawing[release:])
    if not on.size:
        raise Withheld(f"the load never draws {LOAD_MIN * 1e6:g} uA")
    start = release + int(on[0])
    short = np.flatnonzero(inside[start:] & ~drawing[start:])
    if short.size:
        at = start + int(short[0])
        raise Withheld(f"the load draws {abs(load[at]) * 1e6:.1f} uA with vout at {vout[at]:.3f} V, "
                       f"inside its window, at {time[at] * 1e6:.3f} us")
    found = {"vout_v": waves.mean(time, vout, time[-1] - WINDOW, time[-1]), "vout_min_v": float(vout[release:].min())}
    ready = _held_from(high & inside & drawing)
    if ready is not None:
        found["t_ready_us"] = (time[ready] - rf_on) * 1e6
    return found


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."), "chain.txt")
    table = waves.read(path, NAMES)
    print(f"por_n_t0_v = {table['v(por_n)'][0]:.6g}")
    print(f"iref_t0_ua = {abs(table['ibias'][0]) * 1e6:.6g}")
    print(f"vout_max_v = {table['v(vout)'].max():.6g}")
    print(f"vrail_max_v = {table['v(vrect)'].max():.6g}")
    try:
        found = figures(table)
    except Withheld as reason:
        print(f"chain figures withheld: {reason}")
        return 0
    if "t_ready_us" not in found:
        print("chain t_ready withheld: vout is outside 1.2 V plus or minus 4 % at the end of the run")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
