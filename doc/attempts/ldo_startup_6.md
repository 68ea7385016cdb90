# Regulator start sequence, attempt 6

## 1 Design

Attempt 5's regulator and POR (doc/attempts/ldo_startup_5.md) with the cause of its fast-corner
hiccup addressed. The cell is cells/ldo.spice; the POR is attempt 5's with every inner node of its
two res_xhigh_po dividers bounded by an off pfet's drain diode (design review DR31).

- **Ramp paused by a rail reset.** The ties of ss in reset (to vref while vout was low, to vss
  once it was charged) are gone. In reset the ramp's sink is opened and nothing else touches ss,
  which xcs holds at vout minus the ramp, so the ramp stands and the next release continues from
  the present vout. ss is set to vref only while pu is high, that is while the rail rises with
  ibo absent: at power-up and after the bias has stopped.
- **ramp_done a latch.** A set-reset cell on the rail, set when the copy of xm1x reads ss past
  the handover and vout is charged (the weak vout inverter of attempt 5), and cleared only by pu.
- **Current limit.** A one-finger copy of the pass (1/108) has its drain held at vout by an lvt
  cascode on an lvt diode from vout, so it carries the pass's current density at the pass's own
  drain voltage whenever vout is above about 0.4 V. What it carries above 4 x ibo (108 uA of pass
  current at tt) is mirrored 40 times into the follower's source. Once ramp_done is set a second
  4 x ibo doubles the threshold, so the 100 uA load and the dropout at slow stay clear of it.
- **fb bounded** by an off pfet's drain diode to vout (DR31).

No standing current is added but the cascode diode's ibo / 2 from vout: iq at tt is 10.92 uA in
a `signoff sim` run of the schematic (10.76 uA for attempt 5).

## 2 How it was run

Every variant ran the 0 dBm cold start and the chain on the extracted core with the regulator's
inner nodes saved (build/dev, decks equal to benches/cold_start.spice and benches/chain.spice
with more saves), 3 us long for the cold start. No proxy was used: attempt 5's Norton-rail proxy
did not show the hiccup. The variants below were not taken; each failure is a note of
doc/failures.rst, section 2.

| Variant | What changed from attempt 5 | Outcome |
|---------|-----------------------------|---------|
| 6a | pause, latch, limit by a comparator lifting oa | fast: one rail reset, pass 65 to 167 uA through the ramp; tt: pass swinging 30 to 190 uA (2.33) |
| 6b | 6a, OTA tail off in reset, no switch at its output | fast: 547 uA at the second release, one rail reset; tt as 6a |
| 6c | 6b, linear limit (40 x the excess) into the follower's source | fast: 830 uA kick at each release, two rail resets; chain at fast 2.2 mA, vout 1.42 V (2.34) |
| 6d | 6c, follower drain limit, replica sink 4 x ibo | iq 11.94 uA at tt, vout_10ua 1.259 V at fast (2.37) |
| 6e, 6f | follower source tied to the pass gate, drain cut in reset and limited after it | pass gate falling at 30 V/us, chain at fast 1.47 V (2.35, 2.36, 2.38) |
| 6g | attempt 5 with pause, latch and the linear limit into the follower's source | taken |

Figures of 6g in these runs:

| Figure                                          | tt    | slow  | fast  |
|-------------------------------------------------|-------|-------|-------|
| cold start, vout at the release (V)             | not released by 3 us | not released by 3 us | 1.2374 |
| cold start, release time (us)                   |       |       | 2.486 |
| cold start, rail resets after the first release | 0     | 0     | 1     |
| cold start, inrush in 10 ns windows (uA)        | 231   | 155   | 613   |
| cold start, shunt current under a 1.5 V rail (uA) | 465 | 452   | 455   |
| chain, highest vout (V)                         |       | 1.200 | 1.236 |
| chain, lowest vout after the release (V)        |       | 1.117 | 1.199 |

The operating point of every node of the regulator and the POR was read at each corner with the
rail at 1.45 V, once out of reset with 10 uA drawn and once in reset with no load: every node lies
between 0 and 1.45 V. In reset the latch's two nodes sit near mid-rail in an operating point, as
a latch does there; the transient benches start it from the bias's power-up, where pu clears it.

## 3 Outcome

Taken. The sign-off figures on the extracted core are in the README, section 1. At fast one rail
reset remains at the first release: the pass reaches about 240 uA for 0.2 us while the limiter's
shunt still carries 455 uA under a 1.5 V rail (DR27), and the rail falls under the POR's falling
threshold once. The first spike of each release is faster than the limit (2.34).
