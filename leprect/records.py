# ==============================================================================
# records.py    Records of the fitted model, too long for CI
# ==============================================================================
"""Usage: python3 -m leprect.records sweep|fade CARDS FOLDER PLOT
       python3 -m leprect.records pce|load|por RUN PLOT

CARDS is the model_cards.spice that the model bench writes at one corner.
sweep: rail and vout against available power, +6 down to -6 dBm, with
       12 kohm on vout (100 uA at 1.2 V) and no POR.
fade:  a cold start at 0 dBm, the RF lost for 100 us at 20 us, 100 uA
       behind por_n; the release, the reset and the second release.
RUN is the --out folder of a model bench run at tt, slow and fast.
pce:   PCE into a 1.45 V rail against power, from the rectifier table that
       the model bench fitted, less the limiter's DC draw at 1.45 V.
load:  vout of the regulator's schematic on a 1.45 V rail against load.
por:   por_n against the rail on the model bench's POR ramp.
"""

import re
import sys
from pathlib import Path

import numpy as np

from leprect import model, waves

FADE_START, FADE_LENGTH, FADE_STOP = 20e-6, 100e-6, 160e-6
CORNERS = ("tt", "slow", "fast")


def sweep(cards, folder):
    text = f"""* model: rail and vout against input power, 12 kohm load
{cards}
vprf prf 0 0
ncore vrect 0 prf core_env
nldo vrect vout 0 ldo_env
rload vout 0 12k
.nodeset v(vrect)=1.6 v(vout)=1.2
.control
set wr_singlescale
set wr_vecnames
dc vprf 6 -6 -0.25
wrdata sweep.txt v(vrect) v(vout)
.endc
.end
"""
    table = model.run(folder, "sweep", text, "sweep.txt", ordered=False)
    order = np.argsort(table["v-sweep"])
    return table["v-sweep"][order], table["v(vrect)"][order], table["v(vout)"][order]


def fade(cards, folder):
    off = FADE_START + FADE_LENGTH
    prf = f"0 -60 10n -60 20n 0 {FADE_START} 0 {FADE_START + 20e-9} -60 {off} -60 {off + 20e-9} 0"
    text = model.front_end(cards, prf, 5e-9, FADE_STOP, "fade.txt")
    table = model.run(folder, "fade", text, "fade.txt")
    time, rail, vout, por_n = table["time"], table["v(vrect)"], table["v(vout)"], table["v(por_n)"]
    high = por_n >= 0.6
    edges = np.flatnonzero(high[1:] != high[:-1]) + 1
    events = [(float(time[k]), bool(high[k]), float(rail[k]), float(vout[k])) for k in edges]
    return table, events


def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(figsize=(5, 3.2), dpi=110)


def finish(fig, axis, xlabel, ylabel, path):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.legend()
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def plot_sweep(power, rail, vout, path):
    fig, axis = figure()
    axis.plot(power, rail, label="rail")
    axis.plot(power, vout, label="vout")
    axis.axhspan(*model.WINDOW_V, color="0.9")
    finish(fig, axis, "available power (dBm)", "V", path)


def plot_fade(table, path):
    fig, axis = figure()
    for name, label in (("v(vrect)", "rail"), ("v(vout)", "vout"), ("v(por_n)", "por_n")):
        axis.plot(table["time"] * 1e6, table[name], label=label)
    finish(fig, axis, "time (us)", "V", path)


def card_values(path, name):
    """{parameter: value} of one .model card of the model bench's cards."""
    match = re.search(rf"(?m)^\.model {name} \S+ (.*)$", Path(path).read_text())
    if not match:
        raise model.FitError(f"no card {name} in {path}")
    return {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", match[1])}


def pce(run, plot):
    from leprect.budget import available_power
    fig, axis = figure()
    for corner in CORNERS:
        core = card_values(Path(run, "spec", "model", corner, "model_cards.spice"), "core_env")
        drawn = model.clamp_current(1.45, core["r_quiet"], core["v_knee"], core["v_soft"], core["g_shunt"])
        values = []
        for power, name in zip(model.POWERS_DBM, model.POWER_NAMES):
            into = model.rectifier_current(core, name, 1.45) - drawn
            values.append(100 * into * 1.45 / available_power(power))
            print(f"{corner} {power:+d} dBm: pce_1v45_pct = {values[-1]:.2f}")
        axis.plot(model.POWERS_DBM, values, marker="o", label=corner)
    finish(fig, axis, "available power (dBm)", "PCE into 1.45 V (%)", plot)


def load(run, plot):
    fig, axis = figure()
    for corner in CORNERS:
        folder = Path(run, "spec", "model", corner).resolve()
        text = f"""* regulator against load, 1.45 V rail
.include {folder / "header.spice"}
.include {folder / "cells.spice"}
vrail vrect 0 1.45
vrefs vrefs 0 {model.VREF_V}
rref vrefs vref 10k
xbias vrect ibl ibo ibp 0 bias
xldo vrect vref ibo fb fb vout 0 ldo
vibl ibl 0 0
xmpor ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
iload vout 0 0
.nodeset v(vout)=1.2 v(fb)=0.6
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc iload 0 200u 2u
wrdata load.txt v(vout)
.endc
.end
"""
        table = model.run(Path(run, "records"), f"load_{corner}", text, "load.txt")
        amps, vout = table[next(iter(table))], table["v(vout)"]
        for microamps in (0, 10, 50, 100, 150, 200):
            print(f"{corner} {microamps} uA: vout_v = {np.interp(microamps * 1e-6, amps, vout):.4f}")
        axis.plot(amps * 1e6, vout, label=corner)
    axis.axhspan(*model.WINDOW_V, color="0.9")
    finish(fig, axis, "load (uA)", "vout (V)", plot)


def por(run, plot):
    fig, axis = figure()
    for corner in CORNERS:
        table = waves.read(Path(run, "spec", "model", corner, "por", "ramp.txt"), ("v(vrect)", "v(por_n)"))
        keep = table["time"] > 12e-6
        axis.plot(table["v(vrect)"][keep], table["v(por_n)"][keep], label=corner)
    finish(fig, axis, "rail (V)", "por_n (V)", plot)


def main(argv):
    if len(argv) == 4 and argv[1] in ("pce", "load", "por"):
        {"pce": pce, "load": load, "por": por}[argv[1]](Path(argv[2]), Path(argv[3]))
        return 0
    if len(argv) != 5 or argv[1] not in ("sweep", "fade"):
        print(__doc__, file=sys.stderr)
        return 2
    cards, folder, plot = Path(argv[2]).read_text(), Path(argv[3]), Path(argv[4])
    if argv[1] == "sweep":
        power, rail, vout = sweep(cards, folder)
        for dbm in range(-6, 7):
            print(f"{dbm:+d} dBm: vrect_v = {np.interp(dbm, power, rail):.4f}, vout_v = {np.interp(dbm, power, vout):.4f}")
        inside = power[(vout >= model.WINDOW_V[0]) & (vout <= model.WINDOW_V[1])]
        print(f"lowest power with vout in its window: {inside.min():+.2f} dBm" if inside.size
              else "vout is never in its window")
        plot_sweep(power, rail, vout, plot)
    else:
        table, events = fade(cards, folder)
        for time, rising, rail, vout in events:
            print(f"por_n {'rises' if rising else 'falls'} at {time * 1e6:.3f} us, rail {rail:.4f} V, vout {vout:.4f} V")
        plot_fade(table, plot)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (model.FitError, RuntimeError, waves.WaveError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
