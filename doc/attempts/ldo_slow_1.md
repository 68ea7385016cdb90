# LDO headroom at the slow corner, attempt 1

## 1 Design

The first cut of the ldo cell is a five-transistor OTA with a regular-Vt NMOS pair (10/2 um,
1.75 uA tail) and a PMOS mirror, a pfet_01v8 source follower (300/0.18 um, well on its source)
and a pfet_01v8 pass of 6000 squares (1080/0.18 um). The OTA output is loaded by 600 kohm to a
replica of the pass and follower at their 100 uA densities, which sets the balance point and an
OTA gain near 15. A sense diode (pass/50) on the pass gate adds load-proportional follower current.
A 300 kohm and 1.5 pF lag network on the OTA output, the 200 pF output capacitor and a
feed-forward capacitor across the upper divider resistor set the loop.

## 2 Results

The figures below were taken with `signoff sim signoff/leprect.toml BENCH --corner C --samples 0`,
ldo_loop at `--at iload=0` and `--at iload=1e-4`. The ldo_dc rail is held at 1.45 V for the vout
columns. The balance point is the OTA output (oa) against the replica foot (bal) at 100 uA.

| Figure                              | tt      | slow    | fast    |
|-------------------------------------|---------|---------|---------|
| ldo_dc vout at 100 uA (V)           | 1.1966  | 0.5199  | 1.2132  |
| ldo_dc vout at 0 uA (V)             | 1.2495  | 1.2421  | 1.2625  |
| ldo_dc lowest rail, 100 uA (V)      | 1.343   | 1.618   | 1.168   |
| ldo_dc oa / bal at 100 uA (V)       | 0.179 / 0.193 | 0.001 / 0.013 | 0.594 / 0.557 |
| ldo_step undershoot (mV)            | 112.2   | 677.5   | 101.1   |
| ldo_step vrail (V)                  | 1.4487  | 1.5391  | 1.5981  |
| ldo_loop pm at 0 uA (deg)           | 66.1    | 83.2    | 61.2    |
| ldo_loop pm at 100 uA (deg)         | 110.5   | none    | 62.7    |

## 3 Outcome

The regulator works at typical and fast and drops out at slow. At ss, -20 C the stack needs the
OTA's lowest output (about 0.18 V), the follower's |Vgs| (0.65 to 0.70 V) and the pass |Vgs|
(0.87 to 0.93 V at 100 uA), which is 1.6 to 1.8 V against a 1.45 V rail. The OTA output sits at
1 mV, the replica foot collapses, and vout reaches only 0.52 V. The ldo_dc bench needs 1.618 V
of rail for regulation at slow. In ldo_step the regulator in dropout draws less, so the rail rises
to 1.54 V and vout still falls to 0.55 V. The ldo_loop run at slow and 100 uA finds the regulator
in dropout (vout 0.17 V), so no crossover exists and no phase margin is printed. The output at
0 uA is above 1.248 V at typical and fast, which the specification does not hold as a row.
