# ==============================================================================
# waves.py    Reader of ngspice wrdata tables
# ==============================================================================
"""Tables written by ngspice with `set wr_singlescale` and `set wr_vecnames`."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, garbled or too short."""


def read(path, names=(), ordered=True):
    """{vector name: numpy array} of one wrdata file, checked for the names asked.

    A falling DC sweep is read with ordered=False, which keeps its rows as
    written."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform file {path}")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path} holds no waveform")
    header = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path} is garbled: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise WaveError(f"{path} has rows of another width than its header")
    if not np.all(np.isfinite(rows)):
        raise WaveError(f"{path} holds a value that is not finite")
    if ordered:
        steps = np.diff(rows[:, 0])
        if np.any(steps < 0):
            raise WaveError(f"{path}: time runs backwards")
        # ngspice can write a time point twice, at a breakpoint or at the end
        # of the run; the later copy is kept.
        rows = rows[np.append(steps > 0, True)]
    waves = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in waves]
    if missing:
        raise WaveError(f"{path} lacks {', '.join(missing)}")
    return waves


def mean(time, values, start, stop):
    """Time average of a sampled waveform from start to stop, with its ends interpolated."""
    inside = time[(time > start) & (time < stop)]
    grid = np.concatenate(([start], inside, [stop]))
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))
