# LDO headroom at the slow corner, attempt 2

## 1 Design

The follower becomes a pfet_01v8_lvt, which gains about 0.3 V of |Vgs| at ss, -20 C over the
pfet_01v8 of attempt 1. The kit's continuous models accept L from 0.35 to 20 um and finger widths
from 0.42 to 1010 um for this device, and the discrete bins hold L of 0.35, 0.5, 1, 1.5, 2, 4, 8
and 20 um with W of 0.42, 0.55, 1, 3, 5 and 7 um, so the follower is drawn in 7 um fingers.
The pass stays at 6000 squares and L 0.18 um (section 2). The changes are listed below with their
reasons.

| Part              | Attempt 1                  | Attempt 2                        | Reason |
|-------------------|----------------------------|----------------------------------|--------|
| Follower xmf      | pfet_01v8, 300/0.18 um     | pfet_01v8_lvt, 350/0.5 um, nf 50 | headroom at slow, turn-off at fast |
| Replica xmfr      | pfet_01v8, 46/0.18 um      | pfet_01v8_lvt, 140/0.5 um, nf 20 | follower at 1.25 uA, density ratio 2.5 |
| Sense diode xms   | pass/50 on the pass gate   | removed                          | dropout latch |
| Lag resistor xrz  | 300 kohm                   | 150 kohm                         | crossover at 100 uA |
| Lag capacitor xcc | 1.5 pF                     | 2.9 pF                           | lag zero kept near 360 kHz |

The follower size comes from its |Vgs| at ss, -20 C and 3.25 uA and at ff, 85 C and 2.5 uA, both
with the drain 1 V below the source. The table gives the low-Vt candidates.

| W/L (um)   | ss, -20 C (V) | ff, 85 C (V) |
|------------|---------------|--------------|
| 700/0.35   | 0.288         | -0.169       |
| 350/0.35   | 0.312         | -0.137       |
| 700/0.5    | 0.388         | -0.044       |
| 350/0.5    | 0.414         | -0.011       |
| 140/0.5    | 0.451         | 0.034        |

At fast and 0 uA the follower must let the pass gate rise to about 0.15 V below the rail while the
OTA output stays below the rail, so its |Vgs| at ff, 85 C must not be much below zero. A 700/0.35
um follower still sinks 3.6 uA with its gate 0.18 V above its source, and vout rose to 1.79 V at
0 uA and a 1.95 V rail. The 350/0.5 um follower holds both ends.

## 2 Pass leakage

The pass leakage at ff, 85 C with 0.75 V across it was taken from a device run. At L 0.18 um
6000 squares leak 22 nA with the gate at the rail and 68 nA at 50 mV below it, under a quarter of
the 0.5 uA divider current (DR11). At L 0.15 um the same squares leak 2.3 uA, so the pass length
stays at 0.18 um.

## 3 Results

The figures below were taken with `signoff sim signoff/leprect.toml BENCH --corner C --samples 0`,
ldo_loop at `--at iload=0` and `--at iload=1e-4`.

| Figure                              | tt      | slow    | fast    |
|-------------------------------------|---------|---------|---------|
| ldo_dc vout at 100 uA (V)           | 1.2085  | 1.2005  | 1.2223  |
| ldo_dc vout at 0 uA (V)             | 1.2512  | 1.2499  | 1.2795  |
| ldo_dc lowest rail, 100 uA (V)      | 1.155   | 1.270   | 1.153   |
| ldo_dc oa / bal at 100 uA (V)       | 0.552 / 0.542 | 0.211 / 0.214 | 0.954 / 0.895 |
| ldo_step undershoot (mV)            | 121.7   | 149.0   | 116.6   |
| ldo_step vrail (V)                  | 1.4845  | 1.5073  | 1.5981  |
| ldo_loop pm at 0 uA (deg)           | 57.7    | 71.5    | 94.7    |
| ldo_loop pm at 100 uA (deg)         | 103.7   | 94.4    | 58.8    |
| ldo_loop crossover at 100 uA (kHz)  | 271     | 156     | 669     |

The iq bench at typical reads 6.35 uA for the whole chip.

## 4 Design failures met

The falling ldo_dc sweep at 0 uA jumped at typical to a false solution with the OTA output at
-0.89 V and vout above the rail, while an operating point at the same rail was sound. The sweeps
now rise from 1.0 V and the lowest regulating rail is taken at the last rising crossing.

With the sense diode in place, ldo_loop at fast and 100 uA settled with the rail at 1.05 V and the
regulator drawing 174 uA. In dropout the diode conducts about 70 uA through the follower, and the
rail behind the Norton source's 13.3 kohm holds the regulator in dropout. The diode was removed.

Without the diode the follower gain at full load rose, and crossover at typical and 100 uA moved
to 2.5 MHz with 42.7 degrees of margin. Halving xrz and doubling xcc brought it back to 271 kHz.

## 5 Outcome

Every row that the LDO benches judge holds at every corner: vout at 100 uA, undershoot and phase
margin at 0 and 100 uA. At slow the regulator holds 1.2005 V down to a 1.27 V rail, below the POR
falling threshold of 1.35 V (DR10). The no-load output still lies above 1.248 V over the rail range
at typical (1.251 to 1.258 V), slow (1.250 to 1.255 V) and fast (1.277 to 1.310 V), because the
balance point is set at 100 uA and the OTA gain is 15. In ldo_step the rail reads 1.485 V at typical
and 1.507 V at slow, not {vdd}, because this cell draws about 2.7 uA less at full load than the
current fixed in the Norton source.
