# ==============================================================================
# rf_gap.py    Ride-through and restart figures of the RF-gap bench
# ==============================================================================
"""Reads the rf_gap bench's waveforms and prints its figures.

Usage: python3 -m leprect.rf_gap [WAVE_FILE]   (default $SIGNOFF_DIR/rf_gap.txt)

Nothing is printed but the reason where por_n is not in reset at t = 0, or
does not rise and stay high until the RF is lost. The RF is lost where the
envelope starts to fall, and the second release is the first rise of
por_n after the RF returns. An event that does not come prints a line
saying so, and no figure that needs it.
"""

import os
import sys
from pathlib import Path

import numpy as np

from leprect import waves
from leprect.chain import POR_HIGH, Withheld

ENV_FULL = 0.999                   # V, the envelope at full RF
NAMES = ("time", "v(vout)", "v(por_n)", "v(vrect)", "v(env)")
FIGURES = ("vout_fall_v", "vrail_fall_v", "ride_through_us", "vout_release2_v", "vout_min2_v", "vout_end_v")


def _first(flags, start=0):
    """Index of the first true flag from start on, or None."""
    hits = np.flatnonzero(flags[start:])
    return start + int(hits[0]) if hits.size else None


def _crossing(time, por, index):
    """Time at which por_n crosses POR_HIGH between index - 1 and index."""
    before, after = por[index - 1], por[index]
    return time[index - 1] + (POR_HIGH - before) / (after - before) * (time[index] - time[index - 1])


def figures(table):
    """({figure: value}, [missing events]) of one run; raises Withheld where the run shows no first release."""
    time, vout, por = table["time"], table["v(vout)"], table["v(por_n)"]
    rail, envelope = table["v(vrect)"], table["v(env)"]
    high = por >= POR_HIGH
    if high[0]:
        raise Withheld(f"por_n is {por[0]:.3f} V at t = 0, not in reset")

    # RF on, lost and back
    full = _first(envelope >= ENV_FULL)
    lost = None if full is None else _first(envelope < ENV_FULL, full)
    if lost is None:
        raise Withheld("the envelope never falls from full")
    off = _first(envelope <= 0, lost)
    back = None if off is None else _first(envelope > 0, off)
    lost_at = time[lost - 1]

    # first release and fall
    release = _first(high)
    if release is None or release >= lost:
        raise Withheld("por_n does not rise before the RF is lost")
    fall = _first(~high, release)
    if fall is not None and fall < lost:
        raise Withheld(f"por_n falls at {time[fall] * 1e6:.3f} us, before the RF is lost")
    found, missing = {"vout_end_v": float(vout[-1])}, []
    if fall is None:
        return found, ["por_n does not fall after the RF is lost"]
    fall_at = _crossing(time, por, fall)
    found["vout_fall_v"] = float(np.interp(fall_at, time, vout))
    found["vrail_fall_v"] = float(np.interp(fall_at, time, rail))
    found["ride_through_us"] = (fall_at - lost_at) * 1e6

    # second release, after the RF returns
    again = _first(high, fall)
    if back is None:
        missing.append("the RF does not return")
    elif again is not None and again < back:
        missing.append(f"no second release: por_n rises again at {time[again] * 1e6:.3f} us, before the RF returns")
    elif again is None:
        missing.append("no second release: por_n does not rise after the RF returns")
    else:
        release_at = _crossing(time, por, again)
        found["vout_release2_v"] = float(np.interp(release_at, time, vout))
        found["vout_min2_v"] = float(vout[again:].min())
        low = _first(~high, again)
        if low is not None:
            missing.append(f"por_n falls again at {time[low] * 1e6:.3f} us, after the second release")
    return found, missing


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."), "rf_gap.txt")
    table = waves.read(path, NAMES)
    try:
        found, missing = figures(table)
    except Withheld as reason:
        print(f"rf_gap figures withheld: {reason}")
        return 0
    for line in missing:
        print(f"rf_gap: {line}")
    for name in FIGURES:
        if name in found:
            print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
