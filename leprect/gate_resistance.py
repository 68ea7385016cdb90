# ==============================================================================
# gate_resistance.py    PCE lost to the rectifier's gate resistance
# ==============================================================================
"""Usage: python3 -m leprect.gate_resistance   (a command bench of signoff, cell core)

Extraction gives capacitance only, so the rectifier's gate resistance is
estimated and added by hand: each transistor whose gate is a stage node
(in1p, in1n, in2p, in2n) gets a resistor in series with its gate, of one
third of its poly finger's resistance (a finger contacted at one end) plus
one poly contact, shared by its fingers. The pce_core deck then runs on
$SIGNOFF_NETLIST as it is and with those resistors, and the PCE of both
and the points lost are printed.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from leprect import pce, waves
from leprect.merge import MOS

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "pce_core.spice"
STAGE_NODES = ("in1p", "in1n", "in2p", "in2n")
POLY_SHEET = 48.2                  # ohm per square, the kit's nominal poly
POLY_CONTACT = 152.0               # ohm, one licon on poly


def stage_node(net):
    """True for a rectifier stage node, in schematic (in1p) or extracted (xrect_in1p) spelling."""
    return re.split(r"[._/]", net)[-1].lower() in STAGE_NODES


def value(words, name, default=None):
    for word in words:
        key, _, text = word.partition("=")
        if key.lower() == name:
            return pce.number(text)
    if default is None:
        raise ValueError(f"device line without {name}: {' '.join(words)}")
    return default


def gate_resistance(words):
    """Estimated series gate resistance (ohm) of one device line."""
    fingers = value(words, "nf", 1.0)
    width = value(words, "w") / fingers
    length = value(words, "l")
    return (POLY_SHEET * width / (3 * length) + POLY_CONTACT) / fingers


def add_gate_resistors(text):
    """The netlist with a gate resistor behind every rectifier transistor, and their count."""
    lines, added = [], 0
    for line in text.split("\n"):
        words = line.split()
        model = next((index for index, word in enumerate(words) if MOS.fullmatch(word)), None)
        if words and words[0][0].lower() in "xm" and model == 5 and stage_node(words[2]):
            added += 1
            gate = words[2]
            inner = f"{gate}_rg{added}"
            words[2] = inner
            lines.append(" ".join(words))
            lines.append(f"rgate{added} {gate} {inner} {gate_resistance(words):.4g}")
        else:
            lines.append(line)
    return "\n".join(lines), added


def deck(header, netlist, template=TEMPLATE):
    """The pce_core deck on the given header and netlist, its includes made absolute.

    An extracted core is flat, with x1/n named x1_n, so the deck's probes of
    inner nets are renamed to match, as signoff renames them in its own decks.
    """
    text = Path(template).read_text()
    if re.search(r"\bxrect_\w+", Path(netlist).read_text()):
        text = re.sub(r"\b(xcore\.x\w+)\.(\w+)", r"\1_\2", text)
    text = re.sub(r"(?im)^\.include\s+\.\./cells/\S+\n", "", text)
    text = re.sub(r"(?im)^\.include\s+(\S+)", lambda match: f".include {template.parent / match[1]}", text)
    text = text.replace(".control\n", ".control\nset num_threads=1\n", 1)
    title, _, rest = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def run(folder, name, header, netlist):
    folder = Path(folder, name)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "pce_core.spice"
    path.write_text(deck(header, netlist))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^error", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed in {folder}; see run.log")
    return pce.measure(TEMPLATE, folder / "pce.txt")["pce_pct"]


def main():
    folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    text, added = add_gate_resistors(netlist.read_text())
    if added == 0:
        raise ValueError(f"no rectifier transistor found in {netlist}")
    with_gates = folder / "cells_rg.spice"
    with_gates.write_text(text)
    plain = run(folder, "plain", header, netlist)
    resistive = run(folder, "gate", header, with_gates)
    print(f"gate_resistors = {added}")
    print(f"pce_pct = {plain:.6g}")
    print(f"pce_rg_pct = {resistive:.6g}")
    print(f"pce_lost_points = {plain - resistive:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError, RuntimeError, waves.WaveError) as error:
        print(f"gate_resistance: {error}", file=sys.stderr)
        sys.exit(1)
