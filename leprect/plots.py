# ==============================================================================
# plots.py    PNG plots of the chain and cold-start runs
# ==============================================================================
"""Usage: python3 -m leprect.plots BENCH RUN_FOLDER PNG

BENCH is chain or cold_start. RUN_FOLDER is the --out folder of a
`signoff sim` run of that bench; its one run's table is plotted.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from leprect import waves  # noqa: E402

PANELS = {
    "chain": ("chain.txt", [("v(vrect)", "rail (V)"), ("v(vout)", "vout (V)"), ("v(por_n)", "por_n (V)"),
                            ("iload", "load (uA)")]),
    "cold_start": ("cold_start.txt", [("v(vrect)", "rail (V)"), ("gate", "shunt gate (V)"),
                                      ("ibias", "bias reference (uA)"), ("v(vout)", "vout (V)")]),
}
MICRO = {"iload", "ibias"}


def table(folder, name):
    found = sorted(Path(folder).rglob(name))
    if len(found) != 1:
        raise waves.WaveError(f"expected one {name} under {folder}, found {len(found)}")
    return found[0]


def plot(bench, folder, png):
    name, panels = PANELS[bench]
    path = table(folder, name)
    data = waves.read(path, ["time"] + [vector for vector, _ in panels])
    figure, axes = plt.subplots(len(panels), 1, sharex=True, figsize=(6.4, 1.6 * len(panels) + 0.8), dpi=100)
    time = data["time"] * 1e6
    for axis, (vector, label) in zip(axes, panels):
        values = data[vector] * (1e6 if vector in MICRO else 1)
        axis.plot(time, abs(values) if vector in MICRO else values, linewidth=0.8)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    axes[-1].set_xlabel("time (us)", fontsize=8)
    axes[0].set_title(f"{bench}, {path.parent.name}, extracted core", fontsize=9)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in PANELS:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    plot(*sys.argv[1:])
