# leprect

leprect is the RF power front end of a battery-free microcontroller in SKY130. It takes 0 to
+6 dBm of available 2.4 GHz power from a 100 ohm differential dipole, through a lumped L-match,
and holds the chip's always-on domain at 1.2 V and 100 uA. A two-stage, fully differential,
cross-coupled bridge rectifier charges a 100 pF storage rail, a referenced shunt limiter keeps
the rail below the 1.95 V limit of the 1.8 V devices, a PMOS-pass LDO regulates it to 1.2 V, and
a power-on reset (POR) releases the load once the rail and the output are both up. A
beta-multiplier bias feeds every amplifier, and the 0.6 V reference arrives through 10 kohm.

```
 100 ohm  +------+  rfp  +----------------- core ------------------+
 dipole --| L-   |-------| rect: 2 stacked cross-coupled stages     |--+-- vrect (100 pF)
 0..+6dBm | match|-------| MIM coupling, 100 pF storage             |  |
 (bench)  +------+  rfn  | lim: divider, pair, driver, shunt        |--+
                         +-------------------------------------------+  |
 vref 0.6 V --10k--+----------------------------+-----------+          |
                   |                            |           |          |
            +------+------+   +----------------+---+   +---+--------+  |
            | bias        |-->| ldo: 5T OTA, PMOS  |   | por: rail  |--+
            | beta mult.  |-->| follower, pass,    |   | and vout   |
            | + start-up  |-->| 200 pF, divider    |   | comparators|
            +-------------+   +---------+----------+   +-----+------+
                                        | vout 1.2 V         | por_n
                                        +---> always-on load <--- (released when high)
```

## 1 Results

The table gives every row as the last whole sign-off run measured it: `bash .ci/run` on a clean
clone, which ran `signoff run signoff/leprect.toml` (run B below). Every figure comes from the
schematic, with junction areas and estimated wire loads; nothing is drawn or extracted yet, and
the model does not exist yet. Corners are tt (27 C), slow (ss, -20 C, high R and C) and fast
(ff, 85 C, low R and C). Only SIGNOFF PASS is signed off. Run B ends SIGNOFF OPEN: the rows
marked missed stand in `signoff/pending` with their reasons. The last row is the project's own,
from the second review of the plan.

| Row | Limit | tt | slow | fast | Status |
|-----|-------|----|------|------|--------|
| start_tt, release and regulation after RF on (us) | <= 1.5 | 0.905 | | | met |
| start (us) | <= 1.5 | 0.905 | 1.133 | 0.849 | met |
| pce at 0 dBm into 1.45 V (%) | >= 18 | 48.80 | 45.35 | 49.87 | met on the schematic |
| vrail_max at +6 dBm, no load, both events (V) | <= 1.95 | 1.874 | 1.881 | 1.859 | met |
| lim_pm, 10 uA to 2 mA (deg) | >= 50 | 57.5 to 98.2 | 61.7 to 101.4 | 58.1 to 94.6 | met |
| vout at 100 uA, 0 dBm (V) | 1.152 to 1.248 | 1.202 | 1.183 | 1.217 | met |
| vout_mismatch, 20 samples (V) | 1.152 to 1.248 | | 1.146 to 1.222 | | **missed** in 1 sample, pending |
| undershoot, 10 to 100 uA step (mV) | <= 200 | 118.3 | 143.1 | 103.2 | met |
| ldo_pm at 0 / 100 uA (deg) | >= 50 | 57.7 / 103.1 | 71.5 / 93.6 | 100.2 / 60.2 | met |
| por_release (V) | 1.35 to 1.45 | 1.406 | 1.405 | 1.407 | met |
| por_hyst (mV) | >= 50 | 71.5 | 74.9 | 66.4 | met |
| por_release_mismatch, 20 samples a corner (V) | 1.35 to 1.45 | | 1.395 to 1.422 over 60 | | met |
| por_hyst_mismatch, 20 samples a corner (mV) | >= 50 | | 64.9 to 78.0 over 60 | | met |
| bias_start, reference after a 1 us ramp (uA) | >= 0.1 | 0.250 | 0.195 | 0.365 | met |
| iq at 1.45 V (uA) | <= 12 | 6.35 | | | met |
| model_vrect (%) | <= 5 | | | | not built, pending |
| pce_stretch (%) | >= 28 | 48.80 | | | met (stretch) |
| vout_m3dbm at -3 dBm (V) | 1.152 to 1.248 | 1.206 | | | met (stretch) |
| vout_release, vout at the POR release from 0 V (V) | 1.152 to 1.248 | 1.614 | 1.611 | 1.550 | **missed**, pending |

Run B took 1113 s of wall time and 6360 s of CPU on the 8 cores of the machine, with pytest and
the package installs included. The chain's start-up at tt from run B is plotted in
`plots/chain_startup.png`.

## 2 Set-up and use

The project needs these tools, which `.ci/run` checks for or installs:

| Tool | Use |
|------|-----|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice | every bench |
| sky130A under `$PDK_ROOT` | device models, Magic's device generators and the DRC and LVS set-ups |
| Magic, netgen and KLayout | device cells of the layout; DRC, LVS and extraction through `signoff` |
| Python 3 with numpy, matplotlib, pytest and gdstk | measurements, budget, tables, tests, plots, the layout script |
| `$PYTHON_EXE` (Python with the klayout module) | the PNG of the layout |

Two commands do the whole set-up. `make` draws and extracts the core, runs the main job, the
whole-chain bench at typical, and writes `plots/chain_startup.png`. `make test` runs pytest and
`signoff run` on every configuration in `signoff/` (the front end, `leprect.toml`, and the drawn
core, `core.toml`), after drawing and extracting the core. Open items stand in `signoff/pending`,
which CI prints. While designing, one bench at one corner runs as
`signoff sim signoff/leprect.toml BENCH --corner tt --samples 0`.

`make gds` draws the core into `build/gds/core.gds` and `plots/core_layout.png`, and `make extract`
writes Magic's netlist of it and the same netlist with each transistor's fingers merged into one
device (`leprect/merge.py`), which every row of `leprect.toml` simulates. Other targets are
`make tables` (gm/ID and delay tables into `build/tables`), `make match` (retunes
`benches/match.spice` on the extracted core), the recorded runs of section 5 (`make range`,
`make crossings`, `make stress`, `make brownout`, `make gate-resistance`) and the design-review
runs `make dr` (section 4).

## 3 Layout of the repository

| Path | Contents |
|------|----------|
| `cells/` | one hand-written subcircuit a block: rect, lim, core, bias, ldo, por, and the top leprect |
| `layout/` | the Magic device script and the gdstk script that draw the core, and its plot |
| `benches/` | ngspice testbenches, the antenna source, the L-match and the Norton rail |
| `leprect/` | PCE, chain and stress measurements, gate-resistance run, netlist merge, budget, tables, match tuner, plots |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `crossings/` | the configuration of the crossing runs, which CI does not run |
| `doc/` | design review, design failures and the records of attempts |
| `tests/` | pytest cases of the measurements and the budget, and the planted faults (`tests/faults`) |

## 4 Design-review runs

The design review's findings, their fixes and their coverage are in `doc/design_review.rst`. The
runs that cover them gave the figures below, each from the schematic. A command in the last
column repeats the run; "run B" is the whole sign-off run of section 1.

| Finding | Figure | tt | slow | fast | Run |
|---------|--------|----|------|------|-----|
| DR1 | vout at 100 uA, 1.45 V rail (V) | 1.2085 | 1.2005 | 1.2223 | `make dr-ldo-dc` |
| DR1, DR10 | lowest rail for vout >= 1.152 V at 100 uA (V) | 1.155 | 1.270 | 1.153 | `make dr-ldo-dc` |
| DR2 | OTA output / replica foot at 100 uA (V) | 0.552 / 0.542 | 0.211 / 0.214 | 0.954 / 0.895 | `make dr-ldo-dc` |
| DR2, DR3 | crossover at 100 uA (kHz) | 268 | 153 | 1400 | run B, ldo_loop |
| DR2 | phase of OTA / follower at crossover, 100 uA (deg) | -52.2 / +4.4 | -57.4 / +6.5 | -22.8 / -8.5 | run B, ldo_loop |
| DR3 | phase of the divider tap at crossover, 100 uA (deg) | -0.86 | -0.93 | -2.37 | run B, ldo_loop |
| DR2 | output pole at 100 uA (kHz) | 12.8 | 11.0 | 84.2 | run B, ldo_loop |
| DR4 A | highest shunt current below a 1.5 V rail, 0 dBm cold start (uA) | 7.7e-6 | 1.0e-7 | 3.9e-4 | `make dr-cold-start` |
| DR4 | highest rail in the 0 dBm cold start (V) | 1.667 | 1.689 | 1.641 | `make dr-cold-start` |
| DR4 | rail at which the bias reference passes 0.1 uA, cold start (V) | 1.355 | 1.314 | 1.286 | `make dr-cold-start` |
| DR4 B | highest rail at +6 dBm, both events (V) | 1.874 | 1.881 | 1.859 | run B, clamp |
| DR4 C | shunt current / shunt gate at a 1.45 V rail (uA / mV) | | | 0.00016 / 2.4 | `make dr-lim-leak` |
| DR5 | rail at 100 uA in ldo_step (V) | 1.4530 | 1.4530 | 1.9519 | run B, ldo_step |
| DR6 | por_n at t = 0 in the chain (V) | 0 | 0 | 0 | run B, chain |
| DR6 | bias reference at t = 0 in the chain (uA) | 0.246 | 0.191 | 0.326 | run B, chain |
| DR6 | bias reference from an operating point with a zero guess (uA) | 0.250 | 0.195 | 0.365 | bias_start in run B |
| DR7 | POR release / hysteresis in the por bench (V / mV) | 1.406 / 71.5 | 1.405 / 74.9 | 1.407 / 66.4 | run B, por |
| DR8 | CPU time of one run at tt (s) | chain 261, pce 50, por 7 | | | pce and por: `signoff sim` at tt under /usr/bin/time; chain: its signoff deck in ngspice alone under time (`make dr-timing` repeats all three) |
| DR8 | whole CI run with sign-off (s) | 1113 wall, 6360 CPU | | | run B |
| DR9 | budget terms sum to the available power | 15 tests pass | | | `make pytest`, tests/test_budget.py |
| DR10 | brown-out run | planned | | | listed in `signoff/pending` |
| DR11 | pass current at 0 uA, 1.95 V rail (uA) / pass Vsg (V) | | | 0.640 / 0.163 | `make dr-ldo-dc` |
| DR11 | vout at 0 uA, 1.95 V rail (V) | 1.254 | 1.254 | 1.310 | `make dr-ldo-dc` |
| R2.1 | vout when por_n releases, 0 dBm cold start (V) | 1.614 | 1.611 | 1.550 | `make dr-cold-start`; row vout_release |

The figures for DR1, DR2 and DR11 come from the ldo_dc bench with the rail swept up from 1.0 to
1.95 V at 0 and 100 uA. At the fast corner the Norton rail of the LDO benches is held at the
1.95 V ceiling, so the limiter's shunt carries the excess there. DR11 is only partly closed: at
fast and no load the low-Vt follower still leaks against its 1.25 uA pull-up, the pass gate
stays 0.163 V under the rail, and vout rises to 1.31 V. No row reads vout at no load.

The 0 dBm cold start at tt is plotted in `plots/cold_start_tt.png`.
