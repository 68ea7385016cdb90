# ==============================================================================
# tables.py    gm/ID and delay tables from ngspice device sweeps
# ==============================================================================
"""Sizing tables of the three device types at the three corners.

Usage: python3 -m leprect.tables [OUT_DIR]

Each table is a CSV of one device, length and corner against gate drive, at
|Vds| = 0.6 V and W = 5 um: current density, gm/ID, intrinsic gain, fT,
intrinsic delay and the gate capacitances.
"""

import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

# ---------------------------------------------------------------- settings

DEVICES = ("nfet_01v8_lvt", "nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.5, 1.0, 2.0)
WIDTH = 5.0
VDS = 0.6
CORNERS = {"tt": 27, "ss": -20, "ff": 85}
STEP = 0.01
COLUMNS = ("vgs", "id", "gm", "gds", "cgg", "cgs", "cgd")


def _lib():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's models can't be found")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise RuntimeError(f"no model library at {path}")
    return path


def _instance(device, length):
    return f"x{device}_{str(length).replace('.', 'p')}"


def _probe(device, length, quantity):
    return f"@m.{_instance(device, length)}.msky130_fd_pr__{device}[{quantity}]"


def deck(process, temp):
    """One deck that sweeps every device and length at one corner."""
    lines = [f"* sizing tables at {process}", f".lib {_lib()} {process}", f".temp {temp}",
             "vg g 0 0", f"vd d 0 {VDS}", "egp gp 0 g 0 -1", f"vdp dp 0 {-VDS}"]
    saves = []
    for device in DEVICES:
        pmos = device.startswith("p")
        drain, gate = ("dp", "gp") if pmos else ("d", "g")
        for length in LENGTHS:
            lines.append(f"{_instance(device, length)} {drain} {gate} 0 0 sky130_fd_pr__{device} "
                         f"w={WIDTH} l={length} ad={WIDTH * 0.29:.3f} as={WIDTH * 0.29:.3f} "
                         f"pd={2 * WIDTH + 0.58:.3f} ps={2 * WIDTH + 0.58:.3f}")
            saves += [_probe(device, length, name) for name in COLUMNS[1:]]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves), f"dc vg 0 1.8 {STEP}",
              "wrdata tables.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(process, temp):
    """{(device, length): [rows of COLUMNS]} from one ngspice run."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "tables.sp").write_text(deck(process, temp))
        done = subprocess.run(["ngspice", "-b", "tables.sp"], cwd=folder, capture_output=True, text=True)
        output = Path(folder, "tables.txt")
        if done.returncode != 0 or not output.is_file():
            raise RuntimeError(f"ngspice failed at {process}: {done.stdout[-2000:]}{done.stderr[-2000:]}")
        rows = [list(map(float, line.split())) for line in output.read_text().split("\n") if line.strip()]
    pairs = [(device, length) for device in DEVICES for length in LENGTHS]
    width = len(COLUMNS) - 1
    if not rows or any(len(row) != 2 * width * len(pairs) for row in rows):
        raise RuntimeError(f"unexpected table shape from ngspice at {process}")
    found = {}
    for index, pair in enumerate(pairs):
        block = [row[2 * width * index:2 * width * (index + 1)] for row in rows]
        # wrdata writes each vector as (sweep, value)
        found[pair] = [[block_row[0]] + [abs(block_row[2 * k + 1]) for k in range(width)] for block_row in block]
    return found


def derived(row):
    vgs, current, gm, gds, cgg, cgs, cgd = row
    density = current / WIDTH
    gm_id = gm / current if current > 0 else math.nan
    gain = gm / gds if gds > 0 else math.nan
    ft = gm / (2 * math.pi * cgg) if cgg > 0 else math.nan
    delay = cgg / gm if gm > 0 else math.nan
    return [vgs, current, density, gm_id, gain, ft, delay, cgg, cgs, cgd]


HEADER = ["vgs_v", "id_a", "id_per_w_a_um", "gm_id_1_v", "gain", "ft_hz", "delay_s", "cgg_f", "cgs_f", "cgd_f"]


def build(out):
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for process, temp in CORNERS.items():
        for (device, length), rows in sweep(process, temp).items():
            path = out / f"{device}_l{length:g}_{process}.csv"
            with path.open("w", newline="") as stream:
                writer = csv.writer(stream)
                writer.writerow(HEADER)
                for row in rows:
                    writer.writerow([f"{value:.6g}" for value in derived(row)])
            written.append(path)
    return written


def lookup(path, gm_id):
    """Current density (A/um) at a given gm/ID, from a table on the strong-inversion side of its peak."""
    with open(path) as stream:
        rows = [row for row in csv.DictReader(stream)]
    points = [(float(row["gm_id_1_v"]), float(row["id_per_w_a_um"])) for row in rows if row["gm_id_1_v"] != "nan"]
    peak = max(range(len(points)), key=lambda k: points[k][0])
    points = points[peak:]
    for (high, low_density), (low, high_density) in zip(points, points[1:]):
        if low <= gm_id <= high:
            share = (high - gm_id) / (high - low) if high > low else 0
            return low_density + share * (high_density - low_density)
    raise ValueError(f"gm/ID {gm_id} is outside the table {path}")


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/tables")
    for path in build(folder):
        print(path)
