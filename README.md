# leprect

leprect is the RF power front end of a battery-free microcontroller in SKY130. It takes 0 to
+6 dBm of available 2.4 GHz power from a 100 ohm differential dipole, through a lumped L-match,
and holds the chip's always-on domain at 1.2 V and 100 uA. A two-stage, fully differential,
cross-coupled bridge rectifier charges a 100 pF storage rail, a referenced shunt limiter keeps
the rail below the 1.95 V limit of the 1.8 V devices at the sign-off corners and at the crossings
of the ranges (with mismatch, 20 samples at slow and 19 at typical have been run, the highest at
1.891 V), a PMOS-pass LDO regulates it to 1.2 V, and a power-on reset (POR) releases the load
once the rail and the output are both up. A beta-multiplier bias feeds every amplifier, and the
0.6 V reference arrives through 10 kohm.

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

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions, the characteristics
over the corners, start-up and reset timing, the quiescent budget, the layout and the model.

## 1 Results

The table gives every row as the last whole sign-off run measured it: `bash .ci/run` on a clean
clone with an empty HOME (run P, section 6), which drew and extracted the core and ran `signoff run` on
`signoff/core.toml` and `signoff/leprect.toml`. In every row of `leprect.toml` the core (rect and
lim) is the extracted layout, as Magic extracts it with capacitance only and with each
transistor's fingers merged into one device (`make extract`); bias, ldo and por are schematics,
with junction areas and estimated wire loads. signoff's own table labels these rows "met on the
schematic". The rows model_vrect, model_vout and model_rail6 come from the Verilog-A model, fitted
in the same run at each corner to transistor runs on the extracted core (bench model). Corners
are tt (27 C), slow (ss, -20 C, high R and C) and fast (ff, 85 C, low R and C). Only SIGNOFF PASS is signed off:
`core.toml` ends SIGNOFF PASS, and `leprect.toml` ends SIGNOFF OPEN, with the rows marked missed
standing in `signoff/pending` with their reasons. The last nine rows are the project's own. Start-up
attempt 6 (doc/attempts/ldo_startup_6.md) met the three missed start rows at every corner and was
not taken, because 5 of its 60 POR mismatch samples missed and its whole-circuit benches would take
CI over its CPU budget (section 4.3).

ldo_pm is the lower of two loop gains, each opened between the divider tap and the OTA's input
by double injection: with the rail held at the corner's supply, and with the rail fed 0.3 mA and
held by the limiter.

| Row | Limit | tt | slow | fast | Status |
|-----|-------|----|------|------|--------|
| start_tt, release and regulation after RF on (us) | <= 1.5 | 0.172 | | | met |
| start (us) | <= 1.5 | 0.172 | 0.155 | 0.278 | met |
| pce at 0 dBm into 1.45 V (%) | >= 18 | 48.58 | 45.32 | 49.90 | met |
| vrail_max at +6 dBm, no load, both events (V) | <= 1.95 | 1.869 | 1.880 | 1.851 | met |
| lim_pm, 10 uA to 2 mA (deg) | >= 50 | 61.2 to 97.7 | 64.5 to 100.9 | 65.1 to 94.3 | met |
| vout at 100 uA, 0 dBm (V) | 1.152 to 1.248 | 1.199 | 1.180 | 1.216 | met |
| vout_mismatch, 20 samples (V) | 1.152 to 1.248 | | 1.154 to 1.198 | | met |
| undershoot, 10 to 100 uA step (mV) | <= 200 | 107.2 | 138.3 | 98.3 | met |
| ldo_pm at 0 / 100 uA (deg) | >= 50 | 56.5 / 54.3 | 58.7 / 54.3 | 83.3 / 56.8 | met |
| por_release (V) | 1.35 to 1.45 | 1.429 | 1.428 | 1.433 | met |
| por_hyst (mV) | >= 50 | 54.6 | 55.4 | 53.8 | met |
| por_release_mismatch, 20 samples a corner (V) | 1.35 to 1.45 | 1.423 to 1.438 | 1.421 to 1.438 | 1.428 to 1.442 | met |
| por_hyst_mismatch, 20 samples a corner (mV) | >= 50 | 54.0 to 56.1 | 54.6 to 56.3 | 53.1 to 54.8 | met |
| bias_start, reference 1 us after a 1 us ramp / after a 10 us dip to 0.5 V (uA) | >= 0.1 | 0.250 / 0.273 | 0.195 / 0.222 | 0.365 / 0.349 | met |
| iq at 1.45 V (uA) | <= 12 | 11.53 | | | met |
| model_vrect, model against transistors, rail at 0 dBm and 100 uA (%) | <= 5 | 0.04 | 0.27 | 0.37 | met (model) |
| pce_stretch (%) | >= 28 | 48.58 | | | met (stretch) |
| vout_m3dbm at -3 dBm (V) | 1.152 to 1.248 | 1.196 | | | met (stretch) |
| vout_release, vout at the POR release from 0 V (V) | 1.152 to 1.248 | 1.363 | no release in 4 us | 1.348 | **missed** after six recorded attempts (doc/attempts/ldo_startup_*.md), pending |
| vout_peak, highest vout in the chain (V) | <= 1.248 | 1.259 | 1.237 | 1.312 | **missed** at tt and fast after six recorded attempts, pending |
| vout_dip, lowest vout in the chain after the release (V) | >= 1.0 | 1.189 | 1.160 | 1.216 | met |
| vout_end, vout at the end of the 0 dBm cold start (V) | 1.152 to 1.248 | 1.166 | 0.034 (no release) | 1.211 | **missed** at slow, pending |
| vout_10ua, vout at 10 uA before the load step (V) | 1.152 to 1.248 | 1.225 | 1.221 | 1.245 | met |
| brownout, lowest vout on a 1.1 V/us fall until por_n falls (V) | >= 1.152 | 1.180 | 1.164 | 1.193 | met |
| model_vout, model's vout 9 to 10 us into its 0 dBm cold start (V) | 1.152 to 1.248 | 1.198 | 1.188 | 1.210 | met (model) |
| model_rail6, model's highest rail in its +6 dBm cold start (V) | <= 1.95 | 1.731 | 1.718 | 1.733 | met (model) |

The drawn core's own configuration gives the figures below, on Magic's extracted netlist of the
core alone, in run P.

| Check or row | Limit | tt | slow | fast | Status |
|--------------|-------|----|------|------|--------|
| DRC, Magic and KLayout | no error | | | | passed |
| LVS, netgen | match | | | | passed |
| pce_core, match and core alone at 0 dBm into 1.45 V (%) | >= 18 | 48.76 | 45.38 | 50.18 | met |
| area (um2), wiring capacitance (fF) | | 86,185, 6,060 | | | recorded |
| layout fault (limiter pair's drains swapped) | caught | | | | caught by LVS |

The circuit faults of `leprect.toml` are both caught: the POR's hysteresis resistor at a tenth of
its value fails row por_hyst, and one unit left out of the limiter's divider, in the schematic and
the layout alike, fails row model_rail6 (the model's +6 dBm rail), while model_vrect still passes
on the refitted model. The chain's start-up at tt, run P's chain run at tt drawn by
`leprect/plots.py` (the main job, `make`, runs and draws the same), is plotted in
`plots/chain_startup.png`, the 0 dBm cold start at tt from run D in
`plots/cold_start_tt.png` (run D predates the bias start-up of design review DR21; the
cold-start figures of run P are in section 4.1), and the layout in `plots/core_layout.png`.

## 2 Set-up and use

The project needs these tools, which `.ci/run` checks for or installs:

| Tool | Use |
|------|-----|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice | every bench |
| OpenVAF | compiles the Verilog-A model in `model/` (`make model`) |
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
`make crossings`, `make stress`, `make brownout`, `make rf-gap`, `make gate-resistance`) and the design-review
runs `make dr` (section 4). `make model` compiles the Verilog-A model, and `make model-records`
fits it at each corner and runs the records of the datasheet on it.

## 3 Layout of the repository

| Path | Contents |
|------|----------|
| `cells/` | one hand-written subcircuit a block: rect, lim, core, bias, ldo, por, and the top leprect |
| `layout/` | the Magic device script and the gdstk script that draw the core, and its plot |
| `model/` | the Verilog-A model: core envelope table with the clamp, regulator, POR |
| `benches/` | ngspice testbenches, the antenna source, the L-match and the Norton rail |
| `leprect/` | PCE, chain, RF-gap and stress measurements, the model bench and its records, gate-resistance run, netlist merge, budget, tables, match tuner, plots, the datasheet's tables |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `crossings/` | the configuration of the crossing runs, which CI does not run |
| `doc/` | datasheet, design review, design failures and the records of attempts |
| `tests/` | pytest cases of the measurements and the budget, and the planted faults (`tests/faults`) |

## 4 Design-review runs

The design review's findings, their fixes and their coverage are in `doc/design_review.rst`.

### 4.1 Runs on the present design

The runs below cover the findings of the review of the layout, start-up and model plan (DR12 to
DR17), those of the review of the start sequence that the present design answers (DR20, DR21,
DR23), the bench findings DR33 and DR34, and repeat two of the first review's runs on the
extracted core. "Run P" is the clean-clone CI run of section 1; the make targets were run once on
the product files of the same commit.

| Finding | Figure | tt | slow | fast | Run |
|---------|--------|----|------|------|-----|
| DR12 | vout at the POR release, 0 dBm cold start from 0 V (V) | 1.363 | no release in 4 us | 1.348 | run P, cold_start (row vout_release) |
| DR12 | highest vout in the 0 dBm chain (V) | 1.259 | 1.237 | 1.312 | run P, chain (row vout_peak) |
| DR12 | highest vout in the chain at +3 / +6 dBm (V) | 1.266 / 1.271 | 1.242 / 1.244 | 1.318 / 1.332 | `make range` (section 5.1) |
| DR12, DR33 | ldo_pm at 0 / 100 uA, the lower of the two rails (deg) | 56.5 / 54.3 | 58.7 / 54.3 | 83.3 / 56.8 | run P, ldo_loop |
| DR33 | ldo_pm at 100 uA, rail held at vdd / held by the limiter (deg) | 55.9 / 54.3 | 56.0 / 54.3 | 59.1 / 56.8 | run P, ldo_loop |
| DR33 | crossover at 100 uA, rail held by the limiter (MHz) | 1.52 | 1.18 | 1.58 | run P, ldo_loop |
| DR34 | highest rail at +6 dBm, both events of the clamp bench (V) | 1.869 | 1.880 | 1.851 | run P, clamp (row vrail_max); 1.910 V at ss, -20 C, low RC in `make crossings` (section 5.2) |
| DR24 | highest rail over 20 mismatch samples of the clamp bench (V) | 1.853 to 1.881 (19 samples) | 1.864 to 1.891 | | `signoff sim` clamp with 20 samples, a configuration outside the project (design review DR24) |
| DR4 A, DR12, DR27 | highest shunt current below a 1.5 V rail, 0 dBm cold start (uA) | 651 | 701 | 2.4 | run P, cold_start (doc/failures.rst 2.16) |
| DR4 | highest rail in the 0 dBm cold start (V) | 1.637 | 1.611 | 1.674 | run P, cold_start |
| DR4 | rail at which the bias reference passes 0.1 uA, cold start (V) | 1.305 | 1.339 | 1.266 | run P, cold_start |
| DR4 C | shunt current / shunt gate at a 1.45 V rail (uA / mV) | | | 0.00017 / 5.3 | `signoff sim` lim_leak at fast, the recipe of `make dr-lim-leak`, on run P's product files |
| DR13 | lim_pm at 10 uA, shunt current from the core's vrect pin (deg) | 61.2 | 64.5 | 65.1 | run P, lim_loop |
| DR13 | idle draw of the core at 1.45 V, subtracted in lim_loop (uA) | | 0.44 | | `signoff sim` lim_loop at slow, Magic's extracted core before the merge |
| DR14 | LVS of the core with no well diodes | match | | | run P, `signoff/core.toml` |
| DR15 | model against transistors, rail at 0 dBm and 100 uA (%) | 0.04 | 0.27 | 0.37 | run P, model (row model_vrect) |
| DR15 | model's highest rail in its +6 dBm cold start (V) | 1.731 | 1.718 | 1.733 | run P, model (row model_rail6) |
| DR16 | CPU time of run P, the clean-clone run of the present design, alone on the machine (s) | 11,648 | | | run P (section 6; over the 10,000 of the budget, listed in signoff/pending) |
| DR17, DR20 | rail when por_n falls at 1.1 V/us, 100 uA (V) | 1.309 | 1.305 | 1.316 | run P, brownout |
| DR17, DR20 | lowest vout until por_n falls, 1.1 V/us (V) | 1.180 | 1.164 | 1.193 | run P, brownout (row brownout) |
| DR21 | bias reference 1 us after a 10 us dip of the rail to 0.5 V (uA) | 0.273 | 0.222 | 0.349 | run P, bias_start (row bias_start) |
| DR23 | vout at the second release after a 5 us RF gap at 100 uA (V) | 1.351 | 1.175 | 1.444 | `make rf-gap` (section 5.6), missed, pending |
| DR23 | ride-through, RF lost at 100 uA to por_n's fall (us) | 0.317 | 0.408 | 0.244 | `make rf-gap` (section 5.6) |

In the 0 dBm cold start the bias reference passes 0.1 uA at a rail of 1.27 to 1.34 V (1.44
to 1.60 V in run H, before DR21). Why the shunt carries nothing below a 1.5 V rail at fast has
not been traced.

### 4.2 Runs of the first cut

The figures below were taken on the first cut, every one from the schematic, in run B (the
clean-clone CI run of that cut) and the make targets named. The regulator, the POR and the core
have changed since, and these runs were not repeated on the present design except where
section 4.1 gives a new figure.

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
fast and no load the low-Vt follower still leaks against its pull-up, and on the present design
(2.6 uA of pull-up, `make dr-ldo-dc`) the pass gate stays 0.162 V under the rail and vout rises to
1.296 V. No row reads vout at no load.

### 4.3 Runs of start-up attempt 6

The fourth review's findings (DR25 to DR32) were worked on start-up attempt 6
(doc/attempts/ldo_startup_6.md), which was not taken, so these figures are of that attempt and
not of the product. They come from `signoff sim` runs on commit 74004c8 (cold start and model, on
the extracted core) and from the CI run of commit 5789df2, which held the attempt and was stopped
once its POR mismatch rows had failed (chain, por, iq).

| Finding | Figure | tt | slow | fast | Run |
|---------|--------|----|------|------|-----|
| DR25 | vout at the POR release, 0 dBm cold start (V) | 1.231 | 1.226 | 1.237 | `signoff sim` cold_start |
| DR25 | rail resets after the first release | 0 | 0 | 1 | `signoff sim` cold_start (post script) |
| DR25, DR28 | inrush, 200 pF times the steepest rise of vout over 10 ns before the release (uA) | 231 | 155 | 613 | `signoff sim` cold_start (post script) |
| DR26 | ramp_done set / por_n released (us) | 3.38 / 3.68 | 5.62 / 6.61 | 2.46 / 2.49 | `signoff sim` cold_start (post script) |
| DR27 | highest shunt current below a 1.5 V rail (uA) | 465 | 451 | 455 | `signoff sim` cold_start |
| DR28 | vout ramp from 0.4 to 1.0 V (V/us) | 0.481 | 0.294 | 0.594 | `signoff sim` cold_start (post script) |
| DR29 | lowest vout after the release, chain, extracted core (V) | 1.149 | 1.116 | 1.191 | CI run of 5789df2, chain |
| DR30 | iq at 1.45 V from a transient (uA) | 10.92 | | | CI run of 5789df2, iq |
| DR31 | POR release over 20 mismatch samples (V) | 1.407 to 1.431, one sample with no figure | 1.418 to 1.594 | 1.421 to 1.453 | CI run of 5789df2, por; 5 of 60 samples missed |
| DR31 | highest divider node in the por bench (V) | 1.272 | 1.272 | 1.272 | CI run of 5789df2, por |
| DR32 | model_vrect (%) / model_vout (V) / model_rail6 (V) | 0.21 / 1.190 / 1.739 | 0.04 / 1.179 / 1.713 | 0.51 / 1.205 / 1.762 | `signoff sim` model |

## 5 Recorded runs

These runs are make targets outside CI. Each was run once on the present design, with the core
extracted (`build/extracted/core_merged.spice`) and the other blocks as schematics, unless the
text says otherwise.

### 5.1 Input range

`make range` runs the chain at 0, +3 and +6 dBm and a cold start from 0 V at +6 dBm, at each
corner. Every chain run must release and regulate. The table is from one `make range` run on
the present design (extracted core, other blocks as schematics).

| Run | Figure | tt | slow | fast |
|-----|--------|----|------|------|
| chain, 0 dBm | t_ready_us / vout_v (V) | 0.172 / 1.199 | 0.155 / 1.180 | 0.278 / 1.216 |
| chain, 0 dBm | highest / lowest vout after the release (V) | 1.259 / 1.189 | 1.237 / 1.160 | 1.312 / 1.216 |
| chain, 0 dBm | highest rail (V) | 1.734 | 1.739 | 1.725 |
| chain, +3 dBm | t_ready_us / vout_v (V) | 0.153 / 1.199 | 0.128 / 1.181 | 0.260 / 1.217 |
| chain, +3 dBm | highest / lowest vout after the release (V) | 1.266 / 1.190 | 1.242 / 1.161 | 1.318 / 1.216 |
| chain, +3 dBm | highest rail (V) | 1.769 | 1.775 | 1.763 |
| chain, +6 dBm | t_ready_us / vout_v (V) | 0.151 / 1.200 | 0.117 / 1.181 | 0.259 / 1.216 |
| chain, +6 dBm | highest / lowest vout after the release (V) | 1.271 / 1.190 | 1.244 / 1.162 | 1.332 / 1.216 |
| chain, +6 dBm | highest rail (V) | 1.810 | 1.818 | 1.800 |
| cold start, +6 dBm, 4 us | vout at the release (V) | 1.380 | no release | 1.546 |
| cold start, +6 dBm, 4 us | highest vout / rail (V) | 1.380 / 1.619 | 0.067 / 1.613 | 1.548 / 1.720 |
| cold start, +6 dBm, 4 us | vout at 4 us (V) | 1.171 | 0.067 | 1.211 |
| cold start, +6 dBm, 4 us | highest shunt current below a 1.5 V rail (uA) | 2,649 | 2,540 | 2,744 |

Every chain releases and regulates. The chain's highest vout misses at tt and fast at every
power, as in row vout_peak; at slow it holds at every power. The +6 dBm cold start misses:
por_n waits for vout (its hold inverter runs from the rail, doc/failures.rst 3.11), but the
regulator turns the pass on late and hard, vout overshoots to 1.38 V (tt) and 1.55 V (fast),
and the release comes on the overshoot. At slow the regulator has not brought vout past 0.07 V
by 4 us. The misses stand in `signoff/pending` (cold_start_6dbm, vout_peak).

### 5.2 Crossings

`make crossings` runs `crossings/crossings.toml`, each block's shortest benches at the crossings
that the ranges allow: ss at -20 C with low R and C, ff at 85 C on a 1.45 V rail with high R and
C, and tt at -20 C and 85 C. The table is from one run of it on the present design (the core
extracted). It ends SIGNOFF PASS, with every row met at every crossing. The clamp bench and its
row vrail_max joined the configuration when the limiter's driver proved too slow there: on the
design of run O the clamp peaked at 1.967 V at ss, -20 C, low R and C (doc/failures.rst 4.15).

| Row | Limit | ss, -20 C, low RC | ff, 85 C, 1.45 V, high RC | tt, -20 C | tt, 85 C |
|-----|-------|------|------|------|------|
| pce (%) | >= 18 | 45.11 | 50.12 | 47.04 | 48.92 |
| vrail_max at +6 dBm, both events (V) | <= 1.95 | 1.910 | 1.826 | 1.878 | 1.854 |
| lim_pm, 10 uA / 2 mA (deg) | >= 50 | 57.9 / 95.3 | 69.1 / 99.9 | 62.7 / 98.8 | 62.7 / 97.0 |
| bias_start (uA) | >= 0.1 | 0.265 | 0.246 | 0.219 | 0.289 |
| undershoot (mV) | <= 200 | 153.4 | 98.6 | 122.9 | 101.2 |
| vout_10ua (V) | 1.152 to 1.248 | 1.2307 | 1.2344 | 1.2212 | 1.2325 |
| ldo_pm at 0 / 100 uA, the lower of the two rails (deg) | >= 50 | 59.9 / 50.8 | 82.8 / 61.2 | 58.4 / 51.8 | 58.3 / 57.0 |
| por_release (V) | 1.35 to 1.45 | 1.4281 | 1.4332 | 1.4283 | 1.4304 |
| por_hyst (mV) | >= 50 | 54.8 | 54.6 | 55.1 | 54.0 |

### 5.3 Device voltages

`make stress` runs the +6 dBm start from a discharged rail of the clamp bench (its event 1,
0.6 us) with every transistor terminal of rect and lim saved, and `leprect/stress.py` prints the
largest |Vgs|, |Vgd| and |Vds| that any of the 18 transistors sees. Every one stays within the
1.95 V of the 1.8 V devices. The table is from one `make stress` run on the present design
(extracted core; the regulator, a schematic, carries no load in this bench). The RF return
of the clamp bench's event 2 lifts the rail, and with it the shunt's Vds, to vrail_max
(section 1).

| Corner | largest Vgs (V) | largest Vgd (V) | largest Vds (V) |
|--------|-----------------|-----------------|-----------------|
| tt | 1.245 (stage 2 nfet) | 1.661 (stage 1 nfet) | 1.572 (shunt) |
| slow | 1.290 (stage 1 nfet) | 1.692 (stage 1 nfet) | 1.565 (shunt) |
| fast | 1.277 (stage 2 pfet) | 1.681 (stage 1 nfet) | 1.718 (shunt) |

### 5.4 Brown-out

`make brownout` holds the rail near 1.6 V until the load is released, then lets it fall at
100 uA at 1.1 V/us (the rail with the RF lost, design review DR20) and at 1 mV/us. The 1.1 V/us
fall is the row brownout of section 1. The table is from one `make brownout` run a corner on the
product files of run O (schematics; the bench ramps the rail itself), 281 s of one thread for
the six runs. por_n falls about 60 ns after the rail passes the falling threshold at 1.1 V/us, by
which time the rail is 1.31 V; the margin of the row is 28, 12 and 41 mV at tt, slow and fast.
The lowest vout while por_n is high (0.90 to 1.06 V) comes at the release, when the 100 uA load
steps onto vout at 1.2 V and the OTA is slow to follow (doc/failures.rst 2.15), not during the
fall.

| Figure | tt | slow | fast |
|--------|----|------|------|
| 1.1 V/us: rail when por_n falls (V) | 1.309 | 1.305 | 1.316 |
| 1.1 V/us: vout when por_n falls (V) | 1.181 | 1.164 | 1.194 |
| 1.1 V/us: lowest vout during the fall (V) | 1.180 | 1.164 | 1.193 |
| 1 mV/us: rail when por_n falls (V) | 1.374 | 1.373 | 1.379 |
| 1 mV/us: vout when por_n falls (V) | 1.200 | 1.185 | 1.213 |
| 1 mV/us: lowest vout during the fall (V) | 1.196 | 1.180 | 1.209 |
| lowest / highest vout while por_n is high (V) | 0.997 / 1.259 | 0.896 / 1.254 | 1.060 / 1.276 |

### 5.5 Gate resistance

Extraction gives capacitance only. `make gate-resistance` runs pce_core at typical on Magic's
extracted core as it is and with the estimated gate resistance of each rectifier transistor added
(78 ohm a nfet and 59 ohm a pfet: a third of the poly finger at 48.2 ohm per square and one poly
contact, over the fingers). PCE is 48.76 % without and 48.42 % with the resistors, so the
estimate costs 0.34 point.

### 5.6 RF gap

`make rf-gap` starts the whole circuit from the chain's preset at 0 dBm with the 100 uA load
behind por_n, runs to 1.1 us, takes the RF away at the antenna (the envelope falls to zero in
10 ns) for 5 us, brings it back and runs 1.5 us more. The ride-through runs from the loss of the
RF to por_n's fall: the longest gap at 100 uA that leaves por_n high. The steps are 25 ps with RF
and under about 5 ns in the gap. The figures below are from one run a corner of `make rf-gap` on
the present design (extracted core, other blocks as schematics). The ride-through is about
0.02 us shorter than on the design of run O (0.341, 0.431 and 0.267 us); the mended limiter
also holds the chain's 0 dBm rail lower (1.734 V against 1.778 V at its highest at tt).

| Figure | tt | slow | fast |
|--------|----|------|------|
| ride-through, RF lost to por_n's fall (us) | 0.317 | 0.408 | 0.244 |
| rail when por_n falls (V) | 1.324 | 1.334 | 1.322 |
| vout when por_n falls (V) | 1.178 | 1.152 | 1.193 |
| vout at the second release (V) | 1.351 | 1.175 | 1.444 |
| lowest vout from the second release (V) | 1.208 | 1.099 | 1.233 |
| vout at the end, 7.6 us (V) | 1.208 | 1.168 | 1.233 |

With the RF lost the regulator holds vout and the rail falls at about 1 V/us until the POR
resets. With the load off the pass stays on, and when the RF returns vout follows the rail up
past the window, so at tt and fast the second release comes on the overshoot
(1.351 and 1.444 V), the same cause as row vout_release; at slow it comes at 1.175 V, in the
window. The miss is listed in `signoff/pending` (rf_gap_second_release) and as DR23 in
doc/design_review.rst. Start-up attempt 5 (doc/attempts/ldo_startup_5.md, not taken) gave a
second release at 1.157, 1.216 and 1.140 V.

## 6 CI time

Run P (`bash .ci/run` on a clean clone of commit 8745986 beside the shared folder, with an empty
HOME, on this machine's 8 cores with nothing else running) took 2,126 s of wall time and 11,648 s
of CPU (11,598 s user and 50 s system), pytest, the layout, the extraction and both
configurations included. It exited 0, ended SIGNOFF PASS for `core.toml` and SIGNOFF OPEN for
`leprect.toml` (21 of 24 rows, the three start rows of `signoff/pending` missed), with both
planted faults caught and the lock items passed (1 of 1 and 2 of 2). Its CPU time is over the
budget of 10,000 CPU-s, and the excess stands in `signoff/pending` (ci_cpu_time). Against run M
(commit 6c1388d, 9,337 CPU-s, the design before the regulator's and the limiter's mends), the
chain's runs took 29 % longer and the cold starts and clamp runs 14 and 16 % longer, while pce
and brownout took the same time; the cause has not been traced. Two chain runs at tt, side by
side under one load, took 473 s of user time on the design before the regulator's mend and 462 s
after it. Run O, of commit c9c6faf, ran with one to seven other ngspice runs beside it and took
12,712 CPU-s, which is no budget figure. On two cores run P's work would take about 97 minutes
of the 120 that CI allows.

The CPU time of each bench in run P is taken as the sum of its runs' wall times (one ngspice
thread a run), from the times of each run's files.

| Bench | Runs | Run P (s) | Each, run P (s) | Each, run M (s) |
|-------|------|-----------|-----------------|-----------------|
| chain | 24 | 6,766 | 282 | 218 |
| cold_start | 3 | 2,140 | 713 | 628 |
| clamp | 3 | 719 | 240 | 207 |
| model (transistor runs inside it) | 70 | 430 | 143 a corner | about 103 a corner |
| por | 63 | 381 | 6 | 4 |
| pce_core (core.toml) | 3 | 232 | 77 | 69 |
| pce | 3 | 159 | 53 | 54 |
| brownout (1.1 V/us) | 3 | 117 | 39 | 38 |
| ldo_step | 3 | 43 | 14 | 9 |
| ldo_loop | 6 | 30 | 5 | 1 |
| lim_loop | 12 | 11 | 1 | 1 |
| bias_start (both events) | 3 | 7 | 2 | 2 |
| iq | 1 | 6 | 6 | 3 |

DRC took 63 s and the core's own row 92 s; the faults of `leprect.toml` took 256 s of wall time,
the divider fault's rebuild of the layout and extraction included, and the fault of `core.toml`
10 s.

Run Q, the same on commit 8283b12 (documents changed since run P), took 2,259 s of wall time and
12,103 s of CPU (12,048 s user and 54 s system), exited 0 with the same verdicts, and wrote the
same values as run P to every row.
