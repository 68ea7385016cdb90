# Regulator start sequence, attempt 6

## 1 Design

Attempt 5's regulator and POR (doc/attempts/ldo_startup_5.md) with the cause of its fast-corner
hiccup addressed. The cells are doc/attempts/ldo_startup_6/ldo.spice and por.spice; the POR is
attempt 5's with every inner node of its two res_xhigh_po dividers bounded by an off pfet's drain
diode (design review DR31).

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
inner nodes saved (scratch decks, not kept, equal to benches/cold_start.spice and
benches/chain.spice with more nodes saved), 3 us long for the cold start. No proxy was used: attempt 5's Norton-rail proxy
did not show the hiccup. The variants 6a to 6f were set aside; each failure is a note of
doc/failures.rst, section 2.

| Variant | What changed from attempt 5 | Outcome |
|---------|-----------------------------|---------|
| 6a | pause, latch, limit by a comparator lifting oa | fast: one rail reset, pass 65 to 167 uA through the ramp; tt: pass swinging 30 to 190 uA (2.33) |
| 6b | 6a, OTA tail off in reset, no switch at its output | fast: 547 uA at the second release, one rail reset; tt as 6a |
| 6c | 6b, linear limit (40 x the excess) into the follower's source | fast: 830 uA kick at each release, two rail resets; chain at fast 2.2 mA, vout 1.42 V (2.34) |
| 6d | 6c, follower drain limit, replica sink 4 x ibo | iq 11.94 uA at tt, vout_10ua 1.259 V at fast (2.37) |
| 6e, 6f | follower source tied to the pass gate, drain cut in reset and limited after it | pass gate falling at 30 V/us, chain at fast 1.47 to 1.54 V (2.35, 2.36, 2.38) |
| 6g | attempt 5 with pause, latch and the linear limit into the follower's source | the attempt's design, not taken (section 3) |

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

Not taken. The product's cells, benches, model and configuration stay as they were before the
attempt (the first regulator and POR; README, section 1). This attempt's regulator and POR are
kept in doc/attempts/ldo_startup_6/ with the cold-start post script that printed its start
figures; the benches, the model fitted through the sequence and the configuration are those of
commit 5789df2.

On the sign-off benches (`signoff sim` on commit 74004c8 for the cold start and the model, and attempt 6's CI run on
commit 5789df2 for the chain rows; extracted core) it met every start row
for the first time:

| Row or figure                               | tt     | slow   | fast   | Limit          |
|---------------------------------------------|--------|--------|--------|----------------|
| vout_release (V)                            | 1.2314 | 1.2261 | 1.2374 | 1.152 to 1.248 |
| vout_end, 0.8 us after the release (V)      | 1.1846 | 1.1664 | 1.2052 | 1.152 to 1.248 |
| vout_peak (V)                               | 1.2001 | 1.2001 | 1.2360 | <= 1.248       |
| vout_dip (V)                                | 1.149  | 1.116  | 1.191  | >= 1.0         |
| vout (V)                                    | 1.1906 | 1.1746 | 1.2086 | 1.152 to 1.248 |
| start (us)                                  | 0.449  | 0.731  | 0.091  | <= 1.5         |
| release / ramp_done, cold start (us)        | 3.68 / 3.38 | 6.61 / 5.62 | 2.49 / 2.46 | |
| rail resets after the first release         | 0      | 0      | 1      | 0 asked        |
| inrush over 10 ns windows (uA)              | 231    | 155    | 613    | about 150 asked |
| ramp from 0.4 to 1.0 V (V/us)               | 0.481  | 0.294  | 0.594  | 0.3 to 0.7 asked |
| shunt current under a 1.5 V rail (uA)       | 465    | 451    | 455    |                |
| model_vrect (%) / model_vout (V)            | 0.21 / 1.190 | 0.04 / 1.179 | 0.51 / 1.205 | |

ldo_pm was 52.6 degrees or more, undershoot 109 mV at most, vout_10ua 1.203 to 1.239 V, the
brownout row 1.160 V at slow, bias_start 0.195 uA at least and iq 10.92 uA (`signoff sim` on the
schematic). Its CI run (commit 5789df2) also met vout_mismatch over its 20 slow samples
(1.160 to 1.189 V).

It was not taken for two reasons:

1. In that CI run 5 of the 60 POR mismatch samples missed por_release_mismatch or
   por_hyst_mismatch (doc/failures.rst 2.39): in the worst, the release kick drags oa to -1.1 V
   through the follower's gate-source capacitance and the pass turns fully on. These rows are met
   by the product.
2. The whole-circuit benches carry 153 transistors instead of 75 and cost about 1.6 times as
   much a simulated microsecond; the whole CI run is estimated at 11,000 to 14,000 CPU-s,
   over the 10,000 allowed (doc/failures.rst 2.40, design review DR22).

Beyond these, one rail reset remains at fast (the limiter's lagging shunt, DR27), the slow ramp is
2 % under 0.3 V/us, and at 1 mV/us the brown-out bench left vout at 1.136 V at slow when por_n fell
(1.191 V with the first regulator). `make range` and `make rf-gap` were started on it and
stopped unfinished.
