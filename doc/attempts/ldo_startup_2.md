# Regulator start-up and line steps, attempt 2

## 1 Design

Attempt 1 held vout down through the 0 dBm cold start at typical and fast, but its OTA was too
slow at ss, -20 C. This attempt keeps attempt 1's hold, precharge and soft start and makes the
OTA fast at slow without losing the dropout that the brown-out row needs.

Changes to the ldo cell as committed:
- Input pair xm1, xm2 on nfet_01v8_lvt (same size). At ss, -20 C the regular-Vt pair needs about
  0.58 V of Vgs from the 0.6 V reference, so the tail sat at 15 to 40 mV in triode and the OTA
  slewed at about 0.2 V/us. With low Vt the tail sits near 0.1 V in saturation.
- Mirror xma, xmo and pull-up xmpu on pfet_01v8_lvt (same sizes). With the regular-Vt mirror the
  mirror node sat 1.0 to 1.2 V under the rail, the low-Vt pair's fb side ran near triode and the
  OTA took a systematic offset that raised vout by 20 to 60 mV. A 16/4 mirror cured the offset
  as well but its pole near 2 MHz cost 3 to 4 degrees at fast, 100 uA.
- Pass xmp 1350 um (135 fingers) and its replica xmsr 6.75 um, 25 % wider, for the dropout at
  ss, -20 C, where the pass is near threshold at 100 uA.
- xrz 135 kohm (18.5 um) for phase margin at fast, 100 uA.
- Attempt 1's hold (xmrn, xmrp, xmrl, xmhl, xchb, xmip, xmin, xmhp, xmfs), precharge (xmfd, xmps,
  xmos) and soft start (xrss at 342 um, xcss, xmss, xrs, xmsf), with xmhl on a regular-Vt
  nfet_01v8 of 0.42/1 um: the low-Vt one leaked against the 250 nA release at ff, 85 C.
- The POR's hold inverter runs from the rail (taken into the cell; see section 3).

Other trims tried on the way, with the proxy below: xrd at 0.9 and 1.2 Mohm (the no-load level
drops, but the phase margin at no load falls to 44.5 to 48.6 degrees), the divider at half its
resistance (chain at fast 1.259 V, no gain), xr1 at 160.5, 161.2 and 162 um.

## 2 How it was run

The cold start and the chain take 800 and 200 CPU-seconds a corner on the extracted core. The
attempt was sized with the start-up proxies in doc/attempts/proxy (a Norton rail source in place
of the RF source, match and rectifier, with the schematics of lim, bias, ldo and por; about
12 CPU-seconds a run). For the cells as committed the proxies give 1.432 V at the release in the
cold start at typical (cold_start: 1.427 V), 1.259 and 1.336 V as the chain's highest vout at
typical and fast (chain: 1.258 and 1.336 V), and no release at slow, as cold_start.

Figures from `doc/attempts/proxy/run.sh DECK CORNER` with the attempt's cell, on the schematic:

| Figure                                      | tt     | slow   | fast   |
|---------------------------------------------|--------|--------|--------|
| proxy cold start, vout at the release (V)   | 1.218  | 1.208  | 1.219  |
| proxy cold start, release time (us)         | 3.17   | 3.88   | 2.58   |
| proxy chain, highest vout (V)               | 1.217  | 1.204  | see below |
| proxy chain, lowest vout after release (V)  | 1.141  | 1.104  | see below |

Figures from `signoff sim signoff/leprect.toml ldo_dc ldo_step ldo_loop iq brownout por bias_start
--corner tt,slow,fast --samples 0`, on the schematic:

| Figure                                   | tt     | slow   | fast   |
|------------------------------------------|--------|--------|--------|
| ldo_pm, 0 / 100 uA (deg)                 | 51.9 / 63.8 | 53.7 / 69.5 | 99.9 / 53.2 |
| undershoot (mV)                          | 87.0   | 75.5   | 98.2   |
| vout_10ua (V)                            | 1.2055 | 1.1940 | 1.2308 |
| brownout, vout_sag_v (V)                 | 1.1747 | 1.1555 | 1.1841 |
| iq (uA)                                  | 9.99   |        |        |
| por_hyst (mV)                            | 0.095  | 55.5   | 54.1   |

## 3 Outcome

Not taken. The figures that matter for the open rows are met in the proxies at every corner
except the chain at fast, but the soft start puts two nodes behind res_xhigh_po resistors with
nothing else to hold them once it has finished: sr, between xrs and the off xmsf, and ss, behind
xrss. The resistor model has a second solution with no current at a few hundred volts, and the
simulator finds it:
- por at typical: vout sits at 2.04 V on a 1.43 V rail, fed from sr through xmsf and the upper
  divider resistor, and por_n toggles, so por_hyst reads 0.095 mV.
- ldo_dc at typical: vout at no load equals the 1.45 V rail, and the oa node reads 796 V at one
  point of the sweep.
- The chain proxy at fast, with a .nodeset on fb: a false start state, the rail collapses and
  vout ends at -0.07 V. Without the .nodeset the same run gave 1.254 V.

Failure note 2.14 met the same false roots in attempt 1. A cell whose operating point depends on
which root the solver finds cannot be signed off, so attempt 3 removes the resistor nodes.

Taken from this attempt: the POR's hold inverter on the rail. Powered from vout, it had no level
below about 0.9 V, so the set-reset cell let por_n rise with vout at 0.82 V in the soft start and
at 0.74 to 0.94 V in the +6 dBm cold start of `make range`. The earlier record blamed the slow
output comparator for the latter; the proxy shows the same release with the comparator idle.
With the inverter on the rail the first cut's cells give the same 0 dBm figures in the proxies
(cold start 1.432, 1.415 V; chain 1.259, 1.237, 1.336 V; brown-out 1.183, 1.167, 1.198 V), and por,
brownout and iq are unchanged on the schematic.
