# ==============================================================================
# model.py    Fits the Verilog-A model at one corner and runs it
# ==============================================================================
"""Usage: python3 -m leprect.model   (a command bench of signoff, cells core bias ldo por)

Every parameter comes from transistor runs made here, at the corner that
signoff sets, on $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
- a DC sweep of the core with no RF, 0.5 to 2.4 V, for the limiter's clamp;
- RF runs of the match and core on a held rail, three levels below the
  clamp at each of five powers, for the rectifier's envelope current;
- DC runs of bias and regulator, for the no-load level, the load
  regulation, the dropout point and the quiescent draw;
- a rail ramp through the POR, and a DC sweep of vout, for its thresholds;
- held-load runs of the match and core, the rail free on its 100 pF and
  loaded with 100 uA plus the quiescent draw: at +6 dBm for the rise of
  the limiter's knee under RF, and at 0 dBm for the agreement.

The model then starts from 0 V at 0 dBm and at +6 dBm into 100 pF and
200 pF with 100 uA behind por_n, and the figures are printed.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from leprect import waves

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
OSDI = [ROOT / "build" / "model" / f"{block}.osdi" for block in ("core", "ldo", "por")]

# ---------------------------------------------------------------- operating conditions

POWERS_DBM = (-6, -3, 0, 3, 6)
POWER_NAMES = ("m6", "m3", "0", "p3", "p6")
RAILS_V = (0.6, 1.1, 1.5)
RAIL_NAMES = ("lo", "mid", "hi")
LOAD_A = 100e-6
R_DIV = 2.4e6                      # ohm, the regulator's feedback divider
WINDOW_V = (1.152, 1.248)
VREF_V = 0.6
IBL_A = 250e-9

# RF runs: 25 ps steps, 17 a cycle as in the chain, settled for 15 ns and
# averaged over 12 cycles
RF_STEP = 25e-12
RF_SETTLE = 15e-9
RF_CYCLES = 12
FREQ = 2.4e9

# held-load run
HOLD_STEP = 25e-12
HOLD_STOP = 0.5e-6
HOLD_WINDOW = 0.15e-6
HOLD_SETTLED_V = 0.005

# POR ramp, 3 mV/us
POR_LOW, POR_HIGH, POR_SLOPE = 1.30, 1.48, 3e3


FATAL = r"(?im)simulation interrupted|aborted|timestep too small|no convergence|fatal|incomplete or empty netlist|no such vector"


class FitError(ValueError):
    """A table that cannot give the parameter asked of it."""


# ---------------------------------------------------------------- fitting

def softplus(x):
    return np.where(x > 0, x + np.log1p(np.exp(-np.abs(x))), np.log1p(np.exp(np.minimum(x, 0))))


def clamp_current(volts, r_quiet, v_knee, v_soft, g_shunt):
    """The core model's DC draw, as in model/core.va."""
    return volts / r_quiet + g_shunt * v_soft * softplus((volts - v_knee) / v_soft)


def fit_clamp(volts, amps):
    """(r_quiet, v_knee, v_soft, g_shunt) of the limiter's DC draw, least squares in relative error."""
    volts, amps = np.asarray(volts, float), np.asarray(amps, float)
    if volts.size < 8 or volts.size != amps.size:
        raise FitError("the clamp sweep has too few points")
    if not np.all(np.isfinite(amps)) or amps.max() < 10e-6:
        raise FitError("the clamp sweep never reaches the shunt's current")
    weight = 1.0 / (np.abs(amps) + 0.2e-6)
    onset = volts[np.argmax(amps >= 10e-6)]
    best = None
    for v_knee in np.arange(max(volts.min(), onset - 0.1), min(volts.max(), onset + 0.1), 0.001):
        for v_soft in np.geomspace(0.0005, 0.2, 70):
            basis = np.column_stack((volts, v_soft * softplus((volts - v_knee) / v_soft)))
            coefficients, *_ = np.linalg.lstsq(basis * weight[:, None], amps * weight, rcond=None)
            if np.any(coefficients <= 0):
                continue
            error = np.sum(((basis @ coefficients - amps) * weight) ** 2)
            if best is None or error < best[0]:
                best = (error, 1.0 / coefficients[0], v_knee, v_soft, coefficients[1])
    if best is None:
        raise FitError("no clamp with a positive divider and shunt fits the sweep")
    return best[1:]


def rail_at(volts, values, level, rising=True):
    """The sweep variable where values first cross level, interpolated."""
    volts, values = np.asarray(volts, float), np.asarray(values, float)
    past = values >= level if rising else values <= level
    index = np.flatnonzero(past[1:] & ~past[:-1]) + 1
    if not index.size:
        raise FitError(f"the sweep never crosses {level:g}")
    k = index[0]
    x0, x1, y0, y1 = volts[k - 1], volts[k], values[k - 1], values[k]
    return float(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def por_thresholds(time, rail, por_n, vout):
    """Rail at release and at reset of one up-and-down ramp."""
    level = por_n - 0.5 * np.maximum(vout, 0.8)
    up = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))
    if not up.size:
        raise FitError("por_n never rises on the ramp")
    down = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0) & (np.arange(level.size - 1) > up[0]))
    if not down.size:
        raise FitError("por_n never falls on the ramp")
    return float(rail[up[0] + 1]), float(rail[down[0] + 1])


# ---------------------------------------------------------------- decks

def absolute_includes(text):
    return re.sub(r"(?im)^\.include\s+(?!/)(\S+)", lambda match: f".include {BENCHES / match[1]}", text)


def inner_names(text, netlist):
    """The core's inner nets as the netlist spells them: xrect_vmid when extracted flat, xrect.vmid if not."""
    if re.search(r"\bxrect_\w+", Path(netlist).read_text()):
        return text
    return re.sub(r"\b(xcore\.xrect)_(\w+)", r"\1.\2", text)


def run(folder, name, text, table, ordered=True):
    """Runs one deck in its own folder and returns its wrdata table."""
    folder = Path(folder, name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n" + "".join(f"osdi {path}\n" for path in OSDI))
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    # gmin stepping prints errors of the resistor model on its way, so the
    # run is judged by its exit, the fatal messages and its tables
    if done.returncode != 0 or re.search(FATAL, log):
        raise RuntimeError(f"ngspice failed in {folder}; see run.log")
    return waves.read(folder / table, ordered=ordered)


def read_point(path, names):
    """{name: value} of a one-row wrdata table, as an operating point writes it."""
    path = Path(path)
    if not path.is_file():
        raise waves.WaveError(f"no table {path}")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise waves.WaveError(f"{path} is not one operating point")
    try:
        point = {name.lower(): float(word) for name, word in zip(lines[0], lines[1])}
    except ValueError as error:
        raise waves.WaveError(f"{path} is garbled: {error}") from None
    missing = [name for name in names if name not in point]
    if missing or not all(np.isfinite(list(point.values()))):
        raise waves.WaveError(f"{path} lacks {', '.join(missing) or 'finite values'}")
    return point


def transistor_deck(title, header, netlist, body, control):
    return (f"* {title}\n.include {header}\n.include {netlist}\n{absolute_includes(body)}\n"
            f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n{control}\n.endc\n.end\n")


def clamp_sweep(folder, header, netlist):
    body = f"""rantp rfp 0 60
rantn rfn 0 60
vrail vrect 0 1.45
vrefs vrefs 0 {VREF_V}
rref vrefs vref 10k
ibl vrect ibl {IBL_A}
xcore rfp rfn vrect vref ibl 0 core"""
    table = run(folder, "clamp", transistor_deck("core with no RF, rail swept", header, netlist, body,
                                                 "dc vrail 0.5 2.4 0.01\nlet idraw = -i(vrail)\nwrdata clamp.txt idraw"),
                "clamp.txt")
    return table["v-sweep"], table["idraw"]


def rf_front(prf_dbm, rail, netlist):
    """Body of a deck of the match and core at prf_dbm, with the rail's own lines after it."""
    body = f""".include match.spice
.include rf_source.spice
venv env 0 pwl(0 0 1n 1)
xsrc sp sn env 0 rf_source prf_dbm={prf_dbm} freq={FREQ}
xmatch sp sn rfp rfn match
vrefs vrefs 0 {VREF_V}
rref vrefs vref 10k
ibl vrect ibl {IBL_A}
xcore rfp rfn vrect vref ibl 0 core
{rail}"""
    return inner_names(body, netlist)


def rf_point(folder, header, netlist, prf_dbm, vhold):
    stop = RF_SETTLE + RF_CYCLES / FREQ
    body = rf_front(prf_dbm, f"""vhold vrect 0 {vhold}
.ic v(xcore.xrect_vmid)={vhold / 2} v(xcore.xrect_in1p)={vhold / 4} v(xcore.xrect_in1n)={vhold / 4}
+ v(xcore.xrect_in2p)={3 * vhold / 4} v(xcore.xrect_in2n)={3 * vhold / 4}""", netlist)
    name = f"rf_{prf_dbm:+d}dbm_{vhold:.1f}v"
    control = f"tran {RF_STEP} {stop} 0 {RF_STEP}\nlet irail = i(vhold)\nwrdata rf.txt irail"
    table = run(folder, name, transistor_deck(f"match and core at {prf_dbm} dBm, rail held", header, netlist,
                                              body, control), "rf.txt")
    return waves.mean(table["time"], table["irail"], RF_SETTLE, stop)


def held_load(folder, name, header, netlist, sink, start, prf_dbm, stop=HOLD_STOP):
    """Settled rail of the match and core with sink on the rail; the rail starts at start.

    A run that has not settled is made once more, three times as long, and
    fails if it has still not settled."""
    body = rf_front(prf_dbm, f"""isink vrect 0 {sink}
.ic v(vrect)={start:.4f} v(xcore.xrect_vmid)={start / 2:.4f}
+ v(xcore.xrect_in1p)={start / 4:.4f} v(xcore.xrect_in1n)={start / 4:.4f}
+ v(xcore.xrect_in2p)={3 * start / 4:.4f} v(xcore.xrect_in2n)={3 * start / 4:.4f}""", netlist)
    control = f"tran {HOLD_STEP} {stop} 0 {HOLD_STEP}\nwrdata hold.txt v(vrect)"
    table = run(folder, name, transistor_deck(f"match and core at {prf_dbm} dBm, rail loaded", header, netlist,
                                              body, control), "hold.txt")
    time, rail = table["time"], table["v(vrect)"]
    first, middle = stop - HOLD_WINDOW, stop - HOLD_WINDOW / 2
    early, late = waves.mean(time, rail, first, middle), waves.mean(time, rail, middle, stop)
    if abs(late - early) > HOLD_SETTLED_V:
        if stop == HOLD_STOP:
            return held_load(folder, name + "_long", header, netlist, sink, start, prf_dbm, 3 * HOLD_STOP)
        raise FitError(f"the held-load rail is still moving: {early:.4f} V then {late:.4f} V")
    return waves.mean(time, rail, first, stop)


def regulator(folder, header, netlist):
    body = f"""vrail vrect 0 1.45
vrefs vrefs 0 {VREF_V}
rref vrefs vref 10k
xbias vrect ibl ibo ibp 0 bias
xldo vrect vref ibo fb fb vout 0 ldo
xpor vrect vref ibp vout por_n 0 por
vibl ibl 0 0
iload vout 0 0
.nodeset v(vout)=1.2 v(fb)=0.6"""
    control = """op
let idraw = -i(vrail) - i(vibl)
wrdata quiet.txt v(vout) idraw
alter iload dc = 100u
op
wrdata full.txt v(vout)
dc vrail 1.0 1.6 0.005
wrdata dropout.txt v(vout)"""
    folder = Path(folder)
    run(folder, "ldo", transistor_deck("bias, regulator and POR on a held rail", header, netlist, body, control),
        "dropout.txt")
    quiet = read_point(folder / "ldo" / "quiet.txt", ("v(vout)", "idraw"))
    full = read_point(folder / "ldo" / "full.txt", ("v(vout)",))
    sweep = waves.read(folder / "ldo" / "dropout.txt", ("v(vout)",))
    v_noload, v_full = quiet["v(vout)"], full["v(vout)"]
    if not 1.0 < v_full < v_noload < 1.4:
        raise FitError(f"the regulator's outputs are off: {v_noload:.4f} V with no load, {v_full:.4f} V at 100 uA")
    dropout = rail_at(sweep["v-sweep"], sweep["v(vout)"], WINDOW_V[0])
    draw = quiet["idraw"]
    if not 1e-6 < draw < 50e-6:
        raise FitError(f"the quiescent draw is off: {draw * 1e6:.3f} uA")
    return {"v_noload": v_noload, "g_loop": LOAD_A / (v_noload - v_full),
            "r_on": (dropout - WINDOW_V[0]) / LOAD_A, "i_quiet": draw - v_noload / R_DIV,
            "draw": draw, "v_dropout": dropout}


def por(folder, header, netlist):
    rise = (POR_HIGH - POR_LOW) / POR_SLOPE
    stop = 2e-6 + 10e-6 + 2 * rise
    body = f"""vsrc vs 0 pwl(0 0 2u {POR_LOW} 12u {POR_LOW} {12e-6 + rise} {POR_HIGH} {stop} {POR_LOW})
rrail vs vrect 10
vrefs vrefs 0 {VREF_V}
rref vrefs vref 10k
xbias vrect ibl ibo ibp 0 bias
xldo vrect vref ibo fb fb vout 0 ldo
xpor vrect vref ibp vout por_n 0 por
xmlim ibl ibl 0 0 sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
rload vout nload 12k
xswitch nload por_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdomain por_n 0 50f"""
    control = f"tran 50n {stop} 0 50n\nwrdata ramp.txt v(vrect) v(por_n) v(vout)"
    table = run(folder, "por", transistor_deck("POR on a slow rail ramp", header, netlist, body, control), "ramp.txt")
    v_rise, v_fall = por_thresholds(table["time"], table["v(vrect)"], table["v(por_n)"], table["v(vout)"])
    body = f"""vrail vrect 0 1.6
vout vout 0 1.2
vrefs vrefs 0 {VREF_V}
rref vrefs vref 10k
xbias vrect ibl ibo ibp 0 bias
xpor vrect vref ibp vout por_n 0 por
xmlim ibl ibl 0 0 sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08"""
    table = run(folder, "por_vout", transistor_deck("POR's vout comparator", header, netlist, body,
                                                    "dc vout 0.9 1.3 0.005\nwrdata vout.txt v(xpor.voutn)"),
                "vout.txt")
    v_ok = rail_at(table["v-sweep"], table["v(xpor.voutn)"], 0.8, rising=False)
    return {"v_rise": v_rise, "v_fall": v_fall, "v_ok": v_ok}


# ---------------------------------------------------------------- the model

def rectifier_current(table, power_name, volts):
    """The core model's rectifier current at one table power, quadratic through the held rail levels."""
    amps = [table[f"irf_{power_name}_{name}"] for name in RAIL_NAMES]
    return float(np.polyval(np.polyfit(RAILS_V, amps, 2), volts))


def knee_lift(clamp, table, rail, sink):
    """Rise of the limiter's knee under RF that puts the model's +6 dBm rail where the transistors' settled."""
    shunt = rectifier_current(table, "p6", rail) - sink
    if clamp_current(rail, *clamp) <= shunt:
        return 0.0
    low, high = 0.0, 1.0
    for _ in range(60):
        lift = 0.5 * (low + high)
        r_quiet, v_knee, v_soft, g_shunt = clamp
        if clamp_current(rail, r_quiet, v_knee + lift, v_soft, g_shunt) > shunt:
            low = lift
        else:
            high = lift
    return 0.5 * (low + high)


def model_cards(clamp, lift, table, ldo, thresholds):
    core = {f"v_{name}": rail for name, rail in zip(RAIL_NAMES, RAILS_V)}
    core.update({"r_quiet": clamp[0], "v_knee": clamp[1], "v_soft": clamp[2], "g_shunt": clamp[3],
                 "dv_rf": lift})
    core.update(table)
    cards = [f".model core_env leprect_core {' '.join(f'{k}={v:.6g}' for k, v in core.items())}",
             f".model ldo_env leprect_ldo v_noload={ldo['v_noload']:.6g} g_loop={ldo['g_loop']:.6g} "
             f"r_on={ldo['r_on']:.6g} i_quiet={ldo['i_quiet']:.6g}",
             f".model por_env leprect_por {' '.join(f'{k}={v:.6g}' for k, v in thresholds.items())}"]
    return "\n".join(cards)


def front_end(cards, prf, step, stop, table):
    """Deck of the model's front end: the RF power as the pwl prf, 100 pF and 200 pF, 100 uA behind por_n."""
    return f"""* model front end
{cards}
vprf prf 0 pwl({prf})
ncore vrect 0 prf core_env
cstore vrect 0 100p
nldo vrect vout 0 ldo_env
cout vout 0 200p
npor vrect vout por_n 0 por_env
bload vout 0 i = {LOAD_A} * v(por_n) / (v(vout) + 1m)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
wrdata {table} v(vrect) v(vout) v(por_n)
.endc
.end
"""


def model_start(folder, name, cards, prf_dbm, stop=10e-6):
    """The model's cold start from 0 V; RF on at 10 ns, 100 uA behind por_n."""
    text = front_end(cards, f"0 -60 10n -60 20n {prf_dbm}", 2e-9, stop, "start.txt")
    table = run(folder, name, text, "start.txt")
    time, rail, vout, por_n = table["time"], table["v(vrect)"], table["v(vout)"], table["v(por_n)"]
    released = np.flatnonzero((por_n >= 0.6) & (time > 20e-9))
    figures = {"vrail_max_v": float(rail.max()), "vrail_v": waves.mean(time, rail, stop - 1e-6, stop),
               "vout_v": waves.mean(time, vout, stop - 1e-6, stop)}
    if released.size:
        figures["t_release_us"] = float(time[released[0]]) * 1e6
        figures["vout_release_v"] = float(vout[released[0]])
    return figures


def main():
    folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    missing = [str(path) for path in OSDI if not path.is_file()]
    if missing:
        raise FitError(f"the compiled model is missing ({', '.join(missing)}); run make model")

    volts, amps = clamp_sweep(folder, header, netlist)
    clamp = fit_clamp(volts[volts >= 1.2], amps[volts >= 1.2])
    table = {}
    for power, power_name in zip(POWERS_DBM, POWER_NAMES):
        for rail, rail_name in zip(RAILS_V, RAIL_NAMES):
            into_rail = rf_point(folder, header, netlist, power, rail)
            table[f"irf_{power_name}_{rail_name}"] = into_rail + float(np.interp(rail, volts, amps))
    ldo = regulator(folder, header, netlist)
    thresholds = por(folder, header, netlist)

    # the rail starts just under the fitted knee, with the shunt still off
    sink = LOAD_A + ldo["draw"]
    rail6 = held_load(folder, "hold_6dbm", header, netlist, sink, clamp[1] - 0.01, 6)
    lift = knee_lift(clamp, table, rail6, sink)
    cards = model_cards(clamp, lift, table, ldo, thresholds)
    (folder / "model_cards.spice").write_text(cards + "\n")
    rail_transistors = held_load(folder, "hold_0dbm", header, netlist, sink, clamp[1] - 0.01, 0)
    start = model_start(folder, "start_0dbm", cards, 0)
    start6 = model_start(folder, "start_6dbm", cards, 6)

    figures = {"r_quiet_mohm": clamp[0] / 1e6, "v_knee_v": clamp[1], "v_soft_mv": clamp[2] * 1e3,
               "g_shunt_ms": clamp[3] * 1e3, "dv_rf_mv": lift * 1e3,
               "irf_0dbm_mid_ua": table["irf_0_mid"] * 1e6, "vrect_6dbm_transistors_v": rail6,
               "v_noload_v": ldo["v_noload"], "g_loop_ms": ldo["g_loop"] * 1e3, "r_on_ohm": ldo["r_on"],
               "i_quiet_ua": ldo["i_quiet"] * 1e6, "v_rise_v": thresholds["v_rise"],
               "v_fall_v": thresholds["v_fall"], "v_ok_v": thresholds["v_ok"],
               "vrect_transistors_v": rail_transistors, "vrect_model_v": start["vrail_v"],
               "vrect_err_pct": abs(start["vrail_v"] - rail_transistors) / rail_transistors * 100,
               "vout_v": start["vout_v"], "vrail_max_v": start["vrail_max_v"],
               "vrail6_max_v": start6["vrail_max_v"], "vout6_v": start6["vout_v"]}
    for key in ("t_release_us", "vout_release_v"):
        if key in start:
            figures[key] = start[key]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if "t_release_us" not in start:
        print("model: por_n never rises in the model's 0 dBm cold start", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, FitError, RuntimeError, waves.WaveError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
