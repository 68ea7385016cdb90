# Regulator start sequence, attempt 5

## 1 Design

Attempts 1 to 4 trimmed the first regulator's topology. This attempt gives the regulator a start
sequence: a soft start inside the OTA, a reset state set by the POR, a preset of the OTA output
from the balance replica, and a ramp-done signal that joins the POR's set path. The cell is
cells/ldo.spice; the POR changes that go with it are in cells/por.spice.

- **Soft start.** xm1x sits beside the fb device xm1 and takes its gate from ss. The capacitor
  xcs holds ss at vout minus the ramp, and a sink walks ss down, so the OTA regulates to the
  lower of vref and a ramp that starts at the present vout and runs on past vref. Both OTA
  inputs stay near vref throughout, so the NMOS pair keeps its common-mode range from a vout of
  0 V. xm1x is a low-Vt device in strong inversion: it balances the OTA with ss near vref, and
  its handover to xm1 spans about 0.15 V of ss, so the ramp eases into vref instead of ending
  abruptly.
- **Ramp rate.** The sink is a copy of xm2 (the vref device), so an output running ahead of the
  ramp slows it. A diode copy of xm1x in series stops the sink while the OTA output is still
  slewing to its working point.
- **Ramp done.** A copy of xm1x against 0.7 uA from the bias: done once xm1x carries less than
  about half of the fb side. A lagging output starves xm1x too; the POR's vout comparator
  (1.175 V) tells the two apart.
- **Reset** (rail_low from the POR, high while the rail comparator holds the reset or the bias
  is not yet running). The pass gate is held at the rail, the follower's source is cut from it,
  the OTA output is cut from oa, oa is tied to the balance replica's foot, and the ramp's sink
  is opened. ss is tied to vref while vout is low, so a start begins at the present vout, and to
  vss once vout is charged, so a release after a short gap meets a regulating loop. At release
  the pass comes up at about 50 uA, near the load that the POR then releases.
- **Power-up.** Until ibo flows, pu rises with the rail and pulls oa low; the replica then pulls
  oa up to its foot within about 0.1 us.
- **Loop.** The lag network is 150 kohm and 2 pF (zero near 530 kHz), xrd 600 kohm, the input
  pair W/L 20 so that the tail leaves triode at ss, -20 C. A second replica sink, switched in
  outside reset, keeps the replica's foot a low impedance at no load. The follower's source
  switch is made of low-Vt devices. An off pfet bounds oa at the rail.

## 2 How it was run

Sized with start-up proxies (a Norton rail of 450 uA behind 13.3 kohm in place of RF, match and
rectifier; schematics of lim, bias, ldo and por), copied with the cells of this attempt into
doc/attempts/ldo_startup_5/ as they stood at the end of the proxy runs. The final figures on the
extracted core are the sign-off runs of the README.

The variants below were tried on the way and not taken; each failure is a note of
doc/failures.rst, section 2.

| Variant | Outcome in the proxies |
|---------|------------------------|
| ramp device in series with the vref device | dead zone below 0.45 V of ramp; soft start only over the last 0.1 V of fb |
| ramp capacitor on fb | the sink current through the divider lifts vout by 50 mV during the ramp |
| sink copied from the fb side | vout above the ramp speeds the ramp up; 1.34 V at tt |
| sink copied from xm2 alone | ramp runs ahead while the OTA output slews; 1.31 V (tt), 1.39 V (slow) |
| xm1x in weak inversion | abrupt handover; 1.24 to 1.25 V at tt |
| pass held off in reset, follower diode preset | chain's release onto a cold pass: 0.986 V (tt), 0.855 V (slow) |
| follower drain switch | kick of 0.7 V on oa at release; vout shares charge with the rail, 1.36 V |
| ss always reset to vref | target 0.15 V over vout at release; bursts collapse the rail |
| replica sink at 1 x ibo only | replica foot lifted at no load; ldo_pm 37 degrees at tt |

Figures of the attempt as taken, from `doc/attempts/proxy/run.sh`-style runs of the decks in
doc/attempts/ldo_startup_5/ on the schematic, runs 7 us long:

| Figure                                        | tt    | slow  | fast  |
|-----------------------------------------------|-------|-------|-------|
| proxy cold start, vout at the release (V)     | 1.232 | 1.227 | 1.239 |
| proxy cold start, release time (us)           | 3.60  | 6.38  | 2.60  |
| proxy cold start, highest vout (V)            | 1.233 | 1.227 | 1.239 |
| proxy chain, highest vout (V)                 | 1.200 | 1.200 | 1.229 |
| proxy chain, lowest vout after the release (V)| 1.146 | 1.114 | 1.192 |

## 3 Outcome

Not taken. The product's cells, benches and configuration stay as they were before this attempt
(the regulator and POR of attempts 1 to 4, with the bias start-up of design review DR21; README
section 1). The cells of this attempt are kept in doc/attempts/ldo_startup_5/ only.

The sign-off run of this attempt on the extracted core (the CI run on the commit that merged it,
before it was taken back out) gave:

| Row             | tt      | slow    | fast    | Limit         |
|-----------------|---------|---------|---------|---------------|
| vout_release (V)| 1.2324  | 1.2267  | 1.3045  | 1.152 to 1.248, missed at fast |
| vout_peak (V)   | 1.2001  | 1.2001  | 1.2324  | met           |
| vout_dip (V)    | 1.1488  | 1.1163  | 1.1914  | met           |
| vout_end (V)    | 1.1896  | 1.176   | 1.207   | met           |
| vout (V)        | 1.1905  | 1.1747  | 1.2086  | met           |
| start (us)      | 0.454   | 0.737   | 0.091   | met           |
| undershoot (mV) | 106.5   | 109.9   | 105.4   | met           |
| por_release (V) | 1.4277  | 1.429   | 1.4307  | met           |
| hyst (mV)       | 56.4    | 58.4    | 54.2    | met           |
| brownout (V)    | 1.1727  | 1.1601  | 1.1859  | met           |
| bias_start (us) | 0.250   | 0.195   | 0.349   | met           |
| vout_10ua (V)   | 1.2142  | 1.2032  | 1.2395  | met           |

vout_mismatch spanned 1.1659 to 1.1903 V, ldo_pm was at least 53.9 degrees (fast, 100 uA) and
iq was 10.764 uA. The RF-gap bench (doc/attempts and README section 5.6) gave a second release of
1.157 / 1.216 / 1.140 V and a ride-through of 0.327 / 0.396 / 0.259 us at tt / slow / fast.

The run failed on four counts, and any one of them keeps the attempt out:

1. vout_release at fast: 1.3045 V, against 1.239 V in the schematic proxy at fast. The cause was
   not traced before the attempt was taken out.
2. por_release and hyst under mismatch: 4 of 60 samples stopped with an ngspice overflow (tt,
   sample 17 first); a sample that does not run is a failed sample.
3. The model bench at tt (start_0dbm) stopped with an ngspice failure in the model of the new
   start sequence.
4. One of the two planted faults of the start sequence was not caught, and the run took
   11,509 CPU-seconds, over the CI budget of 10,000.

The rows it would have met stay pending with these figures (signoff/pending).
