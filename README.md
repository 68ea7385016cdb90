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

The table gives every row of the specification as the last whole sign-off run measured it
(`signoff run signoff/leprect.toml`, run A below). Every figure comes from the schematic, with
junction areas and estimated wire loads; nothing is drawn or extracted yet, and the model does
not exist yet. Corners are tt (27 C), slow (ss, -20 C, high R and C) and fast (ff, 85 C, low R
and C). Only SIGNOFF PASS is signed off: the run ends SIGNOFF OPEN, and the rows it misses stand
in `signoff/pending`.

| Row | Limit | tt | slow | fast | Status |
|-----|-------|----|------|------|--------|
| start_tt, release and regulation after RF on (us) | <= 1.5 | 1.083 | | | met |
| start (us) | <= 1.5 | 1.083 | 1.319 | 0.984 | met |
| pce at 0 dBm into 1.45 V (%) | >= 18 | 48.80 | 45.35 | 49.87 | met on the schematic |
| vrail_max at +6 dBm, no load (V) | <= 1.95 | 2.282 | 2.364 | 2.174 | **missed**, pending |
| lim_pm, 10 uA to 2 mA (deg) | >= 50 | 74.9 to 92.6 | 81.2 to 93.5 | 69.0 to 91.6 | met |
| vout at 100 uA, 0 dBm (V) | 1.152 to 1.248 | 1.173 | 1.190 | 1.184 | met |
| vout_mismatch, 20 samples (V) | 1.152 to 1.248 | | 1.181 to 1.202 | | met |
| undershoot, 10 to 100 uA step (mV) | <= 200 | 122.0 | 149.8 | 103.3 | met |
| ldo_pm at 0 / 100 uA (deg) | >= 50 | 57.7 / 103.1 | 71.5 / 93.6 | 100.2 / 60.0 | met |
| por_release (V) | 1.35 to 1.45 | 1.406 | 1.405 | 1.407 | met |
| por_hyst (mV) | >= 50 | 71.5 | 74.9 | 66.4 | met |
| por_release_mismatch, 20 samples a corner (V) | 1.35 to 1.45 | | 1.395 to 1.422 over 60 | | met |
| por_hyst_mismatch, 20 samples a corner (mV) | >= 50 | | 64.9 to 78.0 over 60 | | met |
| bias_start, reference after a 1 us ramp (uA) | >= 0.1 | 0.250 | 0.195 | 0.365 | met |
| iq at 1.45 V (uA) | <= 12 | 6.35 | | | met |
| model_vrect (%) | <= 5 | | | | not built, pending |
| pce_stretch (%) | >= 28 | 48.80 | | | met (stretch) |
| vout_m3dbm at -3 dBm (V) | 1.152 to 1.248 | 1.190 | | | met (stretch) |

Run A took 1181 s of wall time and 6118 s of CPU on 6 workers of an 8-core machine, which shared
the machine with other simulations.

## 2 Set-up and use

The project needs these tools, which `.ci/run` checks for or installs:

| Tool | Use |
|------|-----|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice | every bench |
| sky130A under `$PDK_ROOT` | device models (`libs.tech/combined/sky130.lib.spice`) |
| Python 3 with numpy, scipy, matplotlib, pytest, gdstk | measurements, budget, tables, tests, plots |

Two commands do the whole set-up. `make` runs the main job, the whole-chain bench at typical,
and writes `plots/chain_startup.png`. `make test` runs pytest and `signoff run` on every
configuration in `signoff/`. Open items stand in `signoff/pending`, which CI prints. While
designing, one bench at one corner runs as
`signoff sim signoff/leprect.toml BENCH --corner tt --samples 0`.

Other targets are `make tables` (gm/ID and delay tables into `build/tables`), `make match`
(retunes `benches/match.spice`), and the design-review runs `make dr` (section 4).

## 3 Layout of the repository

| Path | Contents |
|------|----------|
| `cells/` | one hand-written subcircuit a block: rect, lim, core, bias, ldo, por, and the top leprect |
| `benches/` | ngspice testbenches, the antenna source, the L-match and the Norton rail |
| `leprect/` | PCE and chain measurements, power budget, sizing tables, match tuner, plots |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design review, design failures and the records of attempts |
| `tests/` | pytest cases of the measurements and the budget |

## 4 Design-review runs

DR_TABLE
