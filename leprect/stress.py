# ==============================================================================
# stress.py    Largest terminal voltages of the core's transistors
# ==============================================================================
"""Usage: python3 -m leprect.stress [WAVE_FILE]   (default $SIGNOFF_DIR/stress.txt)

Flattens cells/leprect.spice from the instance xdut down to the MOS devices
of rect and lim, reads their nets from the stress bench's table and prints
the largest |Vgs|, |Vgd| and |Vds| that any of them sees, with the device
and the time, against the 1.95 V that the 1.8 V devices allow. The core is
simulated extracted, and its netlist is flat, so the nets below it are
spelled xdut.xcore.xrect_in1p where the schematic has xdut.xcore.xrect.in1p.
"""

import os
import sys
from pathlib import Path

import numpy as np

from leprect import waves

CELLS = Path(__file__).resolve().parent.parent / "cells"
TOP, INSTANCE = "leprect", "xdut"
BLOCKS = ("rect", "lim")
DRAWN = ("core",)
LIMIT = 1.95                       # V, between any two terminals of a 1.8 V device
GROUND = ("0", "vss")


def subcircuits(folder):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in the folder's .spice files."""
    found, current = {}, None
    for path in sorted(Path(folder).glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
        for line in lines:
            words = [word for word in line.split() if "=" not in word]
            if words[0].lower() == ".subckt":
                current = words[1]
                found[current] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0].lower() == "x":
                found[current][1].append((words[0], words[1:-1], words[-1]))
    return found


def devices(cells, top=TOP, instance=INSTANCE, blocks=BLOCKS, drawn=DRAWN):
    """[(device path, {terminal: vector name})] of the MOS devices inside the named blocks."""
    if top not in cells:
        raise KeyError(f"no subcircuit {top}")
    result = []

    def walk(name, prefix, nets, inside, flat):
        flat = flat or name in drawn
        for member, nodes, model in cells[name][1]:
            mapped = [nets.get(node, prefix + node) for node in nodes]
            if model in cells:
                inner = dict(zip(cells[model][0], mapped))
                walk(model, prefix + member + ("_" if flat else "."), inner, inside or model in blocks, flat)
            elif inside and "fet" in model:
                if len(mapped) != 4:
                    raise ValueError(f"{prefix}{member} has {len(mapped)} terminals")
                result.append((prefix + member, dict(zip("dgsb", mapped))))

    walk(top, instance + ".", {port: port for port in cells[top][0]}, top in blocks, False)
    return result


def vector(net, table):
    if net in GROUND:
        return 0.0
    key = f"v({net})".lower()
    if key not in table:
        raise waves.WaveError(f"the table lacks {key}")
    return table[key]


def worst(table, found):
    """{'vgs'|'vgd'|'vds': (volts, device, time)} over the whole run."""
    pairs = {"vgs": ("g", "s"), "vgd": ("g", "d"), "vds": ("d", "s")}
    time = table["time"]
    result = {}
    for name, (first, second) in pairs.items():
        best = (-1.0, "", 0.0)
        for device, nets in found:
            difference = np.abs(vector(nets[first], table) - vector(nets[second], table)) * np.ones_like(time)
            index = int(np.argmax(difference))
            if difference[index] > best[0]:
                best = (float(difference[index]), device, float(time[index]))
        result[name] = best
    return result


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."), "stress.txt")
    table = waves.read(path, ["time"])
    found = devices(subcircuits(CELLS))
    if not found:
        raise ValueError("no MOS device found in rect and lim")
    for name, (volts, device, time) in worst(table, found).items():
        print(f"{name}_max_v = {volts:.4g}")
        print(f"{name} worst: {device} at {time * 1e6:.4f} us, {'over' if volts > LIMIT else 'within'} {LIMIT} V")
    print(f"stress_devices = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
