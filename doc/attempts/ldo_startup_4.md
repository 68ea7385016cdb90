# Regulator start-up and line steps, attempt 4

## 1 Design

Attempt 2 with the RC shape of its soft start kept and its two resistors made of transistors, so
that every node of the soft start has a MOS device to hold it once the start has finished:
- xrss (rail to ss, 2.5 Mohm) becomes a pfet_01v8 of 0.42/8 um with its gate at vss, a MOS
  resistor near 0.5 Mohm, and xcss grows from 0.3 to 1.5 pF (27 x 27 um) to keep the time
  constant.
- xrs (rail to sr, 1.2 Mohm) becomes two such pfets in series.

## 2 How it was run

With the start-up proxies of doc/attempts/proxy, on the schematic, as attempts 2 and 3:

| Figure                                      | tt     | slow   | fast   |
|---------------------------------------------|--------|--------|--------|
| proxy cold start, vout at the release (V)   | 1.261  | none in 4 us (vout 1.095 V) | 1.311 |
| proxy cold start, release time (us)         | 2.32   |        | 1.80   |
| proxy chain, highest vout (V)               | 1.217  | 1.204  | 1.254  |
| proxy chain, lowest vout after release (V)  | 1.141  | 1.104  | 1.176  |

## 3 Outcome

Not taken. No false operating point was met in these runs, but the MOS resistors spread far
more over the corners than res_xhigh_po: the ramp is fast at tt and fast, where vout overshoots
to 1.261 and 1.311 V, and slow at slow, where the release has not come by 4 us. The chain at fast
still peaks at 1.254 V, the no-load level of the regulator at that corner.
