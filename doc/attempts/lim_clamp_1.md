# Limiter fast clamp, attempt 1

## 1 Design

The first cut of the lim cell divides vrect by 2.67 with eight 0.5 Mohm res_xhigh_po units and
compares the tap with vref in a 5T amplifier (nfet_01v8_lvt pair, 250 nA tail, pfet_01v8 mirror).
A 50 fF feed-forward capacitor across the upper divider cancels the tap pole. The amplifier output
o1 drives a pfet_01v8 driver (16/0.5 um) fed from vrect, which sources into the shunt gate g. A
0.5 Mohm pull-down holds g low without bias, and a 1/40 diode on g mirrors the driver current into
the 40/0.5 um nfet_01v8 shunt. A wide clamp device returns the mirror current to the tail below the
threshold, so o1 rests about 0.2 V under vrect at typical. The loop is compensated on o1 with
650 fF to vss and 350 fF to vrect. The part on vrect lets o1 follow a start-up ramp, so the driver
stays off while the amplifier has no headroom.

## 2 Results

The figures below are from the clamp, lim_loop and cold_start benches and the whole-chain bench at
0 dBm.

| Figure                                        | tt      | slow    | fast    |
|-----------------------------------------------|---------|---------|---------|
| clamp event 1, from 0 V (V)                   | 1.75    | 1.56    | 1.68    |
| clamp event 2, RF return from 1.55 V (V)      | 2.282   | 2.364   | 2.174   |
| lim_loop phase margin, 10 uA to 2 mA (deg)    | 69 to 93 over all corners | | |
| cold_start shunt conduction below 1.5 V       | none    |         |         |
| chain at 0 dBm, highest rail (V)              | 2.08    |         |         |

The loop and the cold start (case A of DR4 in the design review) are met. The clamp row, at most
1.95 V at +6 dBm, is missed at every corner on event 2.

## 3 Outcome

Event 2 starts with the rail just below the threshold and the amplifier idle, so o1 rests 0.16 to
0.6 V under vrect, depending on corner. The driver needs about 0.9 V of source-gate voltage to sink
1 mA through the shunt mirror. The amplifier slews o1 at about 0.25 V/us (250 nA into 1 pF), while
the rail rises 0.35 V in 35 ns. The capacitor from o1 to vrect also lifts o1 with the rail, so only
65 % of the rail step reaches the driver. The shunt therefore turns on late and the rail overshoots
by 0.3 to 0.4 V. The same delay gives the 2.08 V overshoot in the chain bench at 0 dBm, where the
precharged rail rises at about 1.5 V/us.

Two changes were tried on scratch copies and not kept. An NMOS clamp holding o1 0.5 V under the
rail reached 2.10 V at best on event 2. Removing the capacitor from o1 to vrect fixed the clamp but
let o1 lag a 0 dBm start from 0 V, so the shunt conducted and the rail stalled near 1.27 V.
