# ==============================================================================
# pce.py    Power conversion efficiency of the pce bench
# ==============================================================================
"""Reads the pce bench's rail waveform and prints pce_pct.

Usage: python3 -m leprect.pce DECK [WAVE_FILE]   (default $SIGNOFF_DIR/pce.txt)

The DC power into the held rail is the mean of v(vrect) times the current
into the rail source, taken over whole RF cycles from the end of settling.
PCE is that power over the source's available power, as in "High Data-Rate,
Battery-Free, Active Millimeter-Wave Identification Technologies", section
3.4 (equation 3.7). The deck's own .param lines give the frequency, the
settling time, the cycle count and the available power; sign-off's
SIGNOFF_<NAME> variables override them.
"""

import os
import re
import sys
from pathlib import Path

from leprect import waves
from leprect.budget import available_power
from leprect.waves import mean

NAMES = ("time", "v(vrect)", "irail")
PARAMETERS = ("freq", "prf_dbm", "tsettle", "ncycles")
SETTLED = 0.01                     # largest relative change between the window's halves
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class Unsettled(ValueError):
    """The two halves of the window disagree, so the run has not settled."""


# ---------------------------------------------------------------- parameters

def number(text):
    """A SPICE number such as 25n or 2.4e9."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def parameters(deck, environment=os.environ):
    """{name: value} of the measurement's parameters, from the deck's .param lines and SIGNOFF_<NAME>."""
    deck = Path(deck)
    if not deck.is_file():
        raise waves.WaveError(f"no deck {deck}")
    found = {}
    for line in deck.read_text().split("\n"):
        if re.match(r"(?i)\s*\.param\s", line):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", re.sub(r"\$.*", "", line)):
                found[name.lower()] = value
    values = {}
    for name in PARAMETERS:
        text = environment.get(f"SIGNOFF_{name.upper()}", found.get(name))
        if text is None:
            raise waves.WaveError(f"{deck} sets no .param {name}")
        values[name] = number(str(text))
    if values["freq"] <= 0 or values["ncycles"] < 2 or values["ncycles"] != int(values["ncycles"]):
        raise waves.WaveError(f"{deck}: freq must be positive and ncycles a whole number of at least 2")
    return values


# ---------------------------------------------------------------- measurement

def figures(table, freq, prf_dbm, tsettle, ncycles):
    """{figure: value}: PCE over the whole window and over each half, in percent."""
    time = table["time"]
    period = 1 / freq
    cycles = int(ncycles)
    stop = tsettle + cycles * period
    if time[0] > tsettle:
        raise waves.WaveError(f"the waveform starts at {time[0] * 1e9:.3f} ns, after the settling time")
    if time[-1] < stop - 1e-3 * period:
        have = max(0, int((time[-1] - tsettle) / period + 1e-6))
        raise waves.WaveError(f"the waveform holds {have} whole cycles after settling, not the {cycles} asked")
    power = table["v(vrect)"] * table["irail"]
    middle = tsettle + (cycles // 2) * period
    available = available_power(prf_dbm)
    whole, first, second = (100 * mean(time, power, start, end) / available
                            for start, end in ((tsettle, stop), (tsettle, middle), (middle, stop)))
    return {"pce_pct": whole, "pce_first_pct": first, "pce_second_pct": second,
            "prail_uw": whole * available * 1e4, "vrail_v": mean(time, table["v(vrect)"], tsettle, stop)}


def measure(deck, wave_file, environment=os.environ):
    """The figures of one run; raises Unsettled where the window's halves disagree."""
    values = parameters(deck, environment)
    found = figures(waves.read(wave_file, NAMES), **values)
    drift = abs(found["pce_second_pct"] - found["pce_first_pct"])
    if drift > SETTLED * max(abs(found["pce_pct"]), 1.0):
        raise Unsettled(f"PCE moves from {found['pce_first_pct']:.3f} % to {found['pce_second_pct']:.3f} % "
                        f"across the window, so the run has not settled")
    return found


def main(arguments):
    if not arguments or len(arguments) > 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    if len(arguments) == 2:
        wave_file = Path(arguments[1])
    elif "SIGNOFF_DIR" in os.environ:
        wave_file = Path(os.environ["SIGNOFF_DIR"], "pce.txt")
    else:
        print("pce: no waveform file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        found = measure(arguments[0], wave_file)
    except (waves.WaveError, ValueError) as error:
        print(f"pce: {error}", file=sys.stderr)
        return 1
    for name in ("vrail_v", "prail_uw", "pce_first_pct", "pce_second_pct", "pce_pct"):
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
