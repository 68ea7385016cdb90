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

RESULTS_TABLE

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
