# LDO headroom at the slow corner, attempt 3

## 1 Design

Attempt 2 meets every LDO row, and its remaining weakness is the no-load output, which sits 50 to
80 mV high because the balance point is set at 100 uA and the OTA gain is 15. Attempt 3 doubles
the OTA gain to about 30 by raising xrd from 600 kohm to 1.2 Mohm, so the no-load error halves,
and retunes the lag network for the new gain. The follower, the pass, the replica and every
current stay as in attempt 2.

The lag capacitor was swept with xrd at 1.2 Mohm and xrz at 150 kohm. The table gives the phase
margin at the two cases that bind.

| xcc (pF) | tt, 0 uA (deg) | fast, 100 uA (deg) |
|----------|----------------|--------------------|
| 5.8      | 43.0           | 69.1               |
| 2.9      | 47.3           | 57.8               |
| 2.0      | 51.0           | 52.1               |
| 1.5      | 55.6           | 47.1               |
| 0.8      | 65.2           | 39.5               |

A 900 kohm xrd (gain near 22) gave 55.4 and 54.5 degrees with 2.3 pF. The 2.0 pF point with
1.2 Mohm is recorded below.

## 2 Results

The figures below were taken with `signoff sim signoff/leprect.toml BENCH --corner C --samples 0`,
ldo_loop at `--at iload=0` and `--at iload=1e-4`.

| Figure                              | tt      | slow    | fast    |
|-------------------------------------|---------|---------|---------|
| ldo_dc vout at 100 uA (V)           | 1.2077  | 1.2009  | 1.2178  |
| ldo_dc vout at 0 uA (V)             | 1.2368  | 1.2347  | 1.2603  |
| ldo_dc lowest rail, 100 uA (V)      | 1.155   | 1.269   | 1.153   |
| ldo_dc oa / bal at 100 uA (V)       | 0.552 / 0.540 | 0.210 / 0.215 | 0.956 / 0.887 |
| ldo_step undershoot (mV)            | 112.9   | 141.1   | 108.1   |
| ldo_step vrail (V)                  | 1.4846  | 1.5073  | 1.5981  |
| ldo_loop pm at 0 uA (deg)           | 51.0    | 59.5    | 93.3    |
| ldo_loop pm at 100 uA (deg)         | 102.3   | 93.5    | 52.1    |

## 3 Outcome

Every LDO row still holds at every corner, and the no-load output moves into the window at
typical and slow. The fast no-load output stays high at 1.26 V. The lag network must bend the
loop gain for a crossover at 0 uA and typical near 60 kHz and one at 100 uA and fast near 700 kHz.
With a ratio of 9 between xrd plus xrz and xrz its phase dip is deeper than with the ratio of 5 of
attempt 2, and the best capacitor leaves 51 and 52 degrees, against 57.7 and 58.8 degrees in
attempt 2. That margin is too thin to carry mismatch and layout parasitics, so the cell keeps
attempt 2. A higher OTA gain needs a compensation that does not rest on a single lag network, for
example a follower pole that tracks the load without a sense diode on the pass gate.
