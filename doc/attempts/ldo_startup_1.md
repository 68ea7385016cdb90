# Regulator start-up and line steps, attempt 1

## 1 Design

The attempt keeps the OTA, follower, pass and output of the ldo cell and changes how it starts.

- The lag capacitor xcc (2.9 pF) returns to vrect instead of vss, so the OTA output and the pass
  gate ride a rising or falling rail with no slew current.
- A release branch of 25 nA (xmrn, xmrp, xmrl) lifts a node hb once ibo runs. Until then hb sits
  low on 25 fF and an off lvt device, a pfet holds the pass gate at the rail, and the follower's
  drain is switched so that the follower becomes a diode that precharges the OTA output and the
  lag capacitor to one follower Vsg under the held gate, where the pass just turns on.
- A soft start walks the feedback target from near 0 V to 1.2 V: a node ss, reset by the hold and
  rising through 5 Mohm into 0.3 pF, fades out a current from the rail into fb through 1.2 Mohm.
- The divider's upper resistor is 158.3 um (163.7 um before), for 1.19 V at 100 uA and 1.23 V at
  no load at typical.

Without the precharge the OTA slewed its output about 1 V at 0.3 to 0.5 V/us after the hold
opened, and vout reached 1.44 V at the release at typical. A soft start that finished before the
pass turned on gave 1.37 to 1.44 V. A precharge through a 10 uA sink pulled the rail to 0.82 V.

## 2 Results

The figures below are from `signoff sim signoff/leprect.toml BENCH --corner C --samples 0` on the
schematic, with the chain's load at 11.0 kohm. The chain figures come from a sibling of the cell
with the same OTA and divider and another soft-start source, which is idle in the chain.

| Figure                                    | tt       | slow     | fast     |
|-------------------------------------------|----------|----------|----------|
| ldo_loop pm at 0 / 100 uA (deg)           | 57.4 / 62.7 | 71.1 / 67.2 | 100.7 / 56.1 |
| ldo_step undershoot (mV)                  | 108.5    | 130.1    | 100.9    |
| ldo_step vout at 10 uA (V)                | 1.2115   | 1.2068   | 1.2278   |
| ldo_dc vout at 100 / 0 uA, 1.45 V rail (V)| 1.1889 / 1.2306 | 1.1810 / 1.2293 | 1.1989 / 1.2557 |
| cold_start vout at the release (V)        | 1.2413   | not run  | 1.2263   |
| cold_start release time (us)              | 4.93     | not run  | 4.19     |
| chain t_ready (us)                        | 1.133    | 1.709    | 0.852    |
| chain vout_v (V)                          | 1.1804   | 1.1567   | 1.1966   |
| chain highest vout before the release (V) | 1.2547   | 1.2437   | 1.294    |
| rail at which vout leaves 1.152 V, 0.5 V/us fall, 100 uA (V) | 1.159 | 1.270 | 1.158 |
| iq (uA)                                   | 6.38     |          |          |

## 3 Outcome

The attempt is taken into the cell only in part: the lag capacitor returns to the rail, and the
divider's upper resistor is 160.5 um, half the attempt's trim, so that vout at 10 uA stays under
1.248 V at fast. The hold, the precharge and the soft start are not taken. The whole attempt holds vout at or below 1.248 V through the 0 dBm cold
start at typical and fast and follows a falling rail down to the dropout point, but it breaks the
start row at slow (1.709 us against 1.5 us), which the first cut meets. At ss and -20 C the
regular-Vt pair needs about 0.58 V of Vgs from the 0.6 V reference, so the tail sits at 20 to
40 mV, the tail device is in triode and the OTA slews its output at about 0.2 V/us. Without the
first cut's overshoot, the load released at 1.2 V dips vout to 1.086 V and the loop needs about
0.85 us to return. An lvt pair restores the speed but raises the slow dropout to 1.35 to 1.37 V,
above the POR's falling threshold. The chain still rises past 1.248 V during the rail ramp at
typical and fast, because the preset starts the pass at its 1.2 V current with no load. In the
cold start the regulator's first charge of the output pulls the rail from the clamp to 1.33 V
(typical) and 1.12 V (fast) while the shunt still conducts, so the shunt carries 557 to 678 uA
below 1.5 V. The soft start puts the release at 4.9 us at typical, at the end of the 5 us run.
The slow cold start, the +6 dBm cold start and the slow mismatch samples were not run.
