# Regulator start-up and line steps, attempt 3

## 1 Design

Attempt 2 with its two resistor-held nodes replaced by transistors, so that no node of the soft
start rests behind a res_xhigh_po resistor alone:
- xrss (rail to ss) becomes xmsc, a pfet_01v8 of 4/0.5 um on the release branch's mirror node
  hp, which charges xcss with about 0.5 uA: a linear ramp in place of the RC one.
- xrs and xmsf become one pfet_01v8_lvt of 0.42/8 um from the rail into fb, gate on ss, about
  1.5 uA into fb while ss is low.

A 2/0.5 um xmsc was tried first: at slow the ramp ran at 0.3 V/us and the proxy cold start had
not started in 4 us (vout 0.065 V).

## 2 How it was run

With the start-up proxies of doc/attempts/proxy (`doc/attempts/proxy/run.sh DECK CORNER`), on the
schematic, as attempt 2:

| Figure                                      | tt     | slow   | fast   |
|---------------------------------------------|--------|--------|--------|
| proxy cold start, vout at the release (V)   | 1.297  | none in 4 us (vout 0.36 V) | 1.248 |
| proxy cold start, release time (us)         | 3.43   |        | 2.60   |
| proxy chain, highest vout (V)               | 1.217  | 1.204  | 1.270  |
| proxy chain, lowest vout after release (V)  | 1.141  | 1.104  | 1.185  |

## 3 Outcome

Not taken. The linear ramp lifts fb strongly until ss is near the rail and then lets go within
a few hundred nanoseconds, so the target moves faster at the end of the ramp than the OTA
follows: vout overshoots to 1.297 V at typical, and at slow the lift holds the pass off for the
whole 4 us run. The soft start needs a ramp that slows as it ends (the RC ramp of attempt 2)
with every node held by a transistor, which attempt 4 tries (doc/attempts/ldo_startup_4.md).
