..
   ===========================================================================
   failures.rst    Design failures met, with cause and fix
   ===========================================================================

==========================
leprect design failures
==========================

Each note gives the failure as it was seen in simulation, its cause and the
fix. Unless a note says otherwise, the runs are `signoff sim` runs of the
schematic at the corner named.

1. Rectifier
============

1.1 Stage 2 NMOS over-stressed at +6 dBm
   On the substrate, the drains of the stage 2 nfets swing 2.39 V above a
   body at vss, past the 1.95 V limit of the 1.8 V devices. The fix places
   them in an isolated p-well over deep n-well tied to vmid, at a cost of
   about 0.1 point of PCE.

1.2 Gate resistance not modelled
   The kit's models carry no gate resistance, so 6 um pfet fingers would hide
   about 160 ohm a device and an estimated 57 uW at 0 dBm. Fingers are kept at
   3 um (pfet) and 1.5 um (nfet), under an estimated 50 ohm a device. This is
   an estimate and is still not simulated.

1.3 First cycles read low
   The first four RF cycles after the rise read 22.8 % PCE because the
   coupling capacitors and vmid are still charging. The pce bench now starts
   them at their DC levels and settles for 20 ns, after which the two halves
   of the window agree within 0.07 %.

2. Regulator
============

2.1 Headroom at the slow corner
   pfet_01v8 needs 0.91 to 0.93 V of \|Vgs\| for 100 uA at 0.25 V of Vds at ss,
   -20 C, and a pfet_01v8 follower needs 0.6 to 0.7 V more. The stack is about
   1.6 V against a 1.45 V rail, so the first cut drops out at the slow corner
   (ldo_dc at slow: vout 0.52 V at 100 uA; regulation needs a 1.618 V rail).
   The attempts to close it are recorded in doc/attempts.

2.2 Leakage of the pass at the fast corner
   At L 0.15 um the follower and the pass leaked microamperes at ff, 85 C, and
   vout rose to 1.37 to 1.66 V at no load. Both moved to L 0.18 um, which
   leaks about 100 times less (pass 22 nA with its gate at the rail).

2.3 Replica in the OTA's diode branch
   With the balance replica in the mirror's diode branch, the OTA collapsed at
   the slow corner and vout sat at the rail with no load. The replica now has
   its own branch, reached through a resistor.

2.4 OTA pole below crossover
   With 2 uA and an intrinsic 5T gain of 60 to 100, the OTA output pole fell
   below crossover. A resistor sets the gain near 15 and a lag network brings
   it to about 4 at high frequency.

2.5 Light-load phase margin
   The gain-setting resistor starved a 0.25 uA replica branch at no load,
   which lifted the mid-band gain and left 25 to 33 degrees of margin. The
   branch was raised to 0.5 uA, paid for by a 1.75 uA tail and a 1.25 uA
   pull-up.

2.6 Phase margin at the fast corner
   With a 0.6 pF lag capacitor the margin at fast and 100 uA was 44 degrees.
   The capacitor was raised to 1.5 pF.

2.7 Low-Vt follower leakage at the fast corner
   A pfet_01v8_lvt follower at L 0.35 um sank 3.6 uA at ff, 85 C with its gate
   0.18 V above its source, and vout rose to 1.79 V at no load on a 1.95 V
   rail. The follower is now W 350 um, L 0.5 um (\|Vgs\| 0.414 V at ss, -20 C).

2.8 Sense diode in dropout
   The sense diode on the pass gate conducted about 70 uA through the follower
   in dropout, and ldo_loop at fast and 100 uA settled with the rail at 1.05 V.
   The diode was removed.

2.9 Crossover after the sense diode went
   Without the diode the follower's gain at full load rose, and crossover at
   tt and 100 uA moved to 2.5 MHz with 42.7 degrees of margin. The lag network
   is now 150 kohm and 2.9 pF (271 kHz, 103.7 degrees).

2.10 Output overshoot while the rail ramps
   In the chain at 0 dBm, with no load before the release, vout followed the
   rising rail to about 1.42 V, because the lag capacitor to vss held the OTA
   output while the rail ramped, and the released load then pulled vout
   below its window at slow (mismatch sample 2, 1.146 V). The lag capacitor
   now returns to the rail, so the OTA output and the pass gate ride the
   ramp. The chain's highest vout is 1.23 to 1.26 V at slow and typical and
   still about 1.34 V at fast, where the preset starts the pass at its
   1.2 V current with no load.

2.11 Start-up hold released into a slow OTA
   With a bias-free hold of the OTA output and the lag capacitor on the
   rail, the 0 dBm cold start released with vout at 1.44 V at typical and
   not at all at slow, because the OTA slewed its output about 1 V at 0.3 to
   0.5 V/us once the hold opened. A precharge of the OTA output through the
   follower and a soft start brought the release to 1.24 V at typical but
   broke the start row at slow (doc/attempts/ldo_startup_1.md).

2.12 Precharge too deep
   A precharge of the OTA output through a 10 uA sink left it 0.2 V under its
   working point, and the pass dumped the rail into vout (rail 0.82 V at the
   release). The level is set through the follower as a diode instead.

2.13 Device length out of the model's range
   nfet_01v8 at L 20 um failed the operating point at ss, and pfet_01v8_lvt is
   binned only up to L 8 um. Long devices stay within the bins or are split
   in series.

2.14 False operating points of the soft start
   A node between a res_xhigh_po resistor and an off transistor ran to a
   false root of the resistor model (fb at 766 V in DC sweeps), and an off
   clamp device on fb to bound it broke ldo_step at slow. The soft start was
   not taken into the cell.

2.15 Slow OTA at ss, -20 C
   The regular-Vt pair needs about 0.58 V of Vgs from the 0.6 V reference, so
   the tail sits at 20 to 40 mV with its device in triode, and the OTA output
   slews at about 0.2 V/us. A load of 100 uA released onto vout at 1.2 V dips
   it to about 1.09 V for 0.85 us, and in the 0 dBm cold start at slow the
   OTA output, riding the rail on the lag capacitor, is not pulled down to
   its working point within 4 us, so vout stays near 0.13 V and the POR does
   not release (row vout_release, open). An lvt pair is fast enough but
   raises the slow dropout to 1.35 to 1.37 V, above the POR's falling
   threshold.

2.16 Shunt on during the regulator's first charge
   In the 0 dBm cold start the rail reaches the clamp before the regulator
   starts. Once it starts, charging 200 pF pulls the rail from the clamp
   below 1.5 V faster than the limiter lets go, and the shunt carries about
   400 uA below 1.5 V (340 to 420 uA over the corners). The start-up still
   completes. The first cut's regulator let vout follow the rail, so the rail
   rose with vout and the shunt stayed under 1 uA below 1.5 V.

2.17 False operating point of ldo_loop on the extracted core
   With the lag capacitor on the rail and the extracted core, ldo_loop at tt
   found an operating point with the rail at -0.83 V and vout at -43 V, and
   its measures failed. A .nodeset of the rail at vdd and vout at 1.2 V
   starts the solver at the working levels.

2.18 Offset of a low-Vt pair under a regular-Vt mirror
   With the input pair on nfet_01v8_lvt and the mirror on pfet_01v8 at
   4/4 um, the mirror node sat 1.0 to 1.2 V under the rail, the pair's fb
   side ran near triode, and the systematic offset lifted vout by 20 to
   60 mV (chain at fast 1.42 V in the start-up proxy). A low-Vt mirror
   of the same size removes it; a 16/4 um mirror also removes it but its
   pole near 2 MHz cost 3 to 4 degrees at fast, 100 uA
   (doc/attempts/ldo_startup_2.md). With the low-Vt mirror and a pass 25 %
   wider, the low-Vt pair keeps the brown-out row at slow (1.1555 V); the
   dropout of 1.35 to 1.37 V in 2.15 was with the regular-Vt mirror.

2.19 False roots of the soft start, again
   Attempt 2 of the start-up met the cold start in the proxy at every
   corner, but its soft start leaves sr and ss held by res_xhigh_po
   resistors alone once it has finished. The simulator found the resistor
   model's second root: vout at 2.04 V on a 1.43 V rail in por at tt, the
   no-load vout of ldo_dc equal to the rail, and a collapsed rail in the
   chain proxy at fast. Not taken (doc/attempts/ldo_startup_2.md).

2.20 Linear soft-start ramp
   Attempt 3 held the soft start's nodes with transistors: a current
   source charges the ramp capacitor and a long low-Vt pfet lifts fb. The
   linear ramp lets go of fb within a few hundred nanoseconds at its end,
   vout overshot to 1.297 V at tt, and at slow the lift held the pass off
   for the whole 4 us. Not taken (doc/attempts/ldo_startup_3.md).

2.21 MOS resistors in the soft start
   Attempt 4 kept the RC ramp and made its resistors of gate-grounded
   pfets. The ramp then ran fast at tt and fast (vout 1.261 and 1.311 V at
   the release) and slow at slow (no release in 4 us), because the MOS
   resistance spreads far more over the corners than res_xhigh_po. Not
   taken (doc/attempts/ldo_startup_4.md).

Notes 2.22 to 2.32 were met in start-up attempt 5, which was not taken
(doc/attempts/ldo_startup_5.md); "now" in them means that attempt's cells,
kept in doc/attempts/ldo_startup_5/, not the product's regulator.

2.22 Ramp in series with the vref device
   A ramp device in series with xm2 regulates to about the lower of the
   ramp and vref, but the NMOS pair cannot sense a ramp below about 0.45 V,
   so the soft start covered only the last 0.1 V of fb, and the OTA output
   still had to slew about 1 V from the rail before the pass turned on. The
   ramp now acts on a device beside the fb device, with both inputs near
   vref (doc/attempts/ldo_startup_5.md).

2.23 Ramp sink copied from the fb side
   With the ramp capacitor's sink a copy of the fb side, an output above
   the ramp drew more current on that side and sped the ramp up, so the
   target ran away and vout reached 1.34 V in the cold-start proxy at tt.
   The sink is now a copy of the vref device, which slows the ramp while
   vout runs ahead. A capacitor on fb instead of vout lifted vout by 50 mV,
   because the sink current then flowed through the divider.

2.24 Ramp ahead of a slewing OTA
   While the OTA output slewed from its preset to the pass's working point
   (about 1 us at slow), the sink kept walking the ramp, which led vout by
   up to 0.5 V; the catch-up overshot to 1.31 V (tt) and 1.39 V (slow). A
   diode copy of xm1x in series with the sink stops it while the OTA lags.

2.25 Abrupt end of the ramp
   With xm1x in weak inversion its handover to xm1 spanned a few tens of
   millivolts of ss, so the ramp ended within about 0.3 us; the OTA output,
   slewing at 0.19 V/us into the lag capacitor, could not turn the pass off
   in time and vout reached 1.24 to 1.25 V. xm1x works in strong inversion,
   so the handover spans about 0.15 V.

2.26 Release onto a cold regulator
   With the pass held off in reset and the OTA output preset one follower
   Vsg under the rail, the chain's release met an OTA output 0.6 to 0.9 V
   from its working point, and the 100 uA step pulled vout to 0.986 V (tt)
   and 0.855 V (slow). In reset the OTA output is now tied to the replica's
   foot, so the pass comes up near the load's current at release.

2.27 Follower drain switch kicked the OTA output
   With the follower's drain opened in reset, the drain floated up to the
   pass gate; switched to vss at release, it kicked oa down by 0.7 V through
   the follower's gate-drain capacitance, the pass turned fully on and vout
   shared charge with the rail (1.36 V in the chain proxy). The switch is
   now in the follower's source, whose kick reverses as the source settles.

2.28 Pull-up copied from a starved OTA
   At a cold start's release the OTA's fb side carried no current, so a
   pull-up that copied it was off and the follower dragged the pass gate
   low; the start drew over 500 uA and collapsed the rail under the POR's
   threshold. A pull-up from the bias now carries most of the follower's
   current, and a mirror copy adds to it as the OTA turns the pass off.

2.29 Target jump at release
   With ss always reset to vref, the first target sat 0.15 V above vout and
   the OTA drove the warm pass hard; the rail fell under the POR's falling
   threshold in bursts. ss is reset to vref only while vout is low, with a
   low-Vt xm1x that balances the OTA there, and to vss once vout is charged.

2.30 Replica foot lifted at no load
   With one replica sink of 1 x ibo, the current through xrd at no load
   exceeded it, the replica's diodes turned off and bal floated with oa, so
   the OTA's load rose to megohms and ldo_pm fell to 37 degrees at tt, no
   load. A second sink is switched in outside reset.

2.31 Regular-Vt switch between follower and pass gate
   At a pass gate near 0.74 V both halves of a regular-Vt transmission gate
   were weak, and its resistance into the 3 pF pass gate put a pole near
   crossover: ldo_pm at 100 uA fell to 44 degrees at tt. The switch is made
   of low-Vt devices 10 um wide.

2.32 Soft start drew on vref
   With ss tied to vref in reset, the ramp's sink drew microamperes from
   vref through its 10 kohm source; the POR's rail comparator, which shares
   vref, flipped back into reset at a 1.42 V rail, and at fast the por bench
   did not release. The sink is opened in reset. In the same run, oa and
   bal drifted to 2.6 V during a long reset, a false root of the resistor
   model; an off pfet's drain diode now bounds oa at the rail.

Notes 2.33 to 2.40 were met in start-up attempt 6 (doc/attempts/ldo_startup_6.md),
in whole-circuit runs of the 0 dBm cold start and the chain on the extracted
core with the regulator's inner nodes saved, and in its CI run. Variants 6a
to 6f were set aside within the attempt; 6g is its design, which was not
taken. "Now" in these notes means attempt 6's cells, kept in
doc/attempts/ldo_startup_6/, not the product's regulator.

2.33 Comparator current limit on the OTA output
   A sense copy compared with a reference in a current-source load drove a
   pfet that lifted oa. The limit acted as a switch on a node of several
   picofarads, and with the ramp's loop it formed a relaxation oscillation
   at tt: the pass swung between 30 and 190 uA with a period of about
   0.35 us. The limit is now linear, 40 times the sense current above its
   reference, and acts on the follower's source.

2.34 Kick at every release from reset
   At each release the pass gate, held at the rail, and the follower's
   source, one follower Vsg above oa, shared charge through the switch
   between them, and the follower's gate-source capacitance dragged oa down
   with them: oa fell from 1.25 to 0.52 V in 25 ns at fast, and the pass
   carried 0.8 to 2 mA for about 10 ns (inrush up to 1.7 mA in 10 ns
   windows). At fast the rail fell under the POR's threshold twice more
   before the start ran. The sense-copy limit clamps what follows within
   nanoseconds, but the first spike is faster than it.

2.35 OTA with its tail off in reset
   Turning the OTA's tail off in reset, so that its output could rest at
   bal with oa instead of railing behind an open switch, did not remove the
   kick of 2.34, which comes from the pass gate, and it slowed the start at
   slow: oa, tied to a replica foot sunk by 190 nA, rode the rail up with
   its lag capacitor, and the OTA then needed 1.5 us to slew it down. The
   tail runs in reset again.

2.36 Follower source tied to the pass gate
   With the switch between the follower and the pass gate removed and the
   follower's drain cut in reset and limited to a mirror of ibo after it,
   the pass gate fell from the rail at 30 V/us instead of 3 V/us: the
   mirror, a wide copy of the 0.63 um diode, carried 60 uA at fast, and
   made of 32 units it still carried 30 to 40 uA, because the drain's jump
   at the switch kicked ibo through the units' gate-drain capacitance. In
   the chain at fast vout peaked at 1.47 V. The switch is back.

2.37 Replica sink raised to lift the preset
   Four times ibo in the replica's sink, to bring the preset nearer the
   load's current at tt, moved the regulator's balance point: vout_10ua
   reached 1.259 V at fast and iq 11.94 uA at tt. The sink is one ibo as
   before.

2.38 Wide mirror of a narrow diode
   A 4.4 um or 40 um device mirrored from the 0.63 um ibo diode carries
   several times its ratio at fast, because the narrow diode's threshold
   is higher. New mirrors of ibo are built of units of the diode's size
   (m = 4 for the limit's reference).

2.39 POR mismatch samples with the start sequence
   In the CI run of attempt 6 (commit 5789df2) 5 of the 60 por samples
   missed their rows: releases at 1.453 V (fast, sample 11), 1.543 and
   1.594 V (slow, samples 18 and 15), a hysteresis of 26.7 mV (tt, sample
   1), and no figure at tt, sample 11, whose log holds nine error lines.
   Every sample ran, and no divider node left 0 to 1.31 V, so the bounds of
   DR31 held. Slow sample 15, rerun under signoff's start-up file with the
   regulator's nodes saved, shows the cause: in reset oa rests at 0.13 to
   0.25 V, the replica's foot with this sample's draw, and at the release
   the falling pass gate drags oa through the follower's gate-source
   capacitance to -1.1 V; the pass turns fully on, vout reaches 1.46 V in
   about a microsecond and the bench's rail 1.59 V. It is the kick of 2.34
   running away, because oa is a high-impedance node while the follower's
   source swings. With ngspice's model checks on (signoff turns them off)
   the same sample released at 1.432 V. The attempt was not taken.

2.40 Whole-circuit runs twice as large
   The start sequence takes the regulator from 12 to 66 transistors and
   the POR from 29 to 53, so the chain and the cold start carry 153 BSIM4
   instances instead of 75. A 0.3 us chain at tt took the same 8,620 time
   points and 31,800 iterations on both designs but 77 s of device
   evaluation against 47 s. In attempt 6's CI run the chain's slow samples
   had used 240 to 300 CPU-s each before it was stopped (179 s a chain in
   run K), and the three cold starts of a `signoff sim` run on the same
   cells took 4,400 s of one thread together, both on a machine loaded by
   other runs. Estimated from these, the whole CI run would take 11,000 to
   14,000 CPU-s, over the 10,000 allowed. A chain at 50 ps steps instead of
   35 ps had used 240 CPU-s when it was stopped, so larger steps save
   little: the step control, not the largest step, sets the time points.


2.41 Loop gain read through the reference
   ldo_loop took T = v(fb)/(v(vref) - v(fb)) with its stimulus on the
   regulator's own reference. That is the loop gain only if vref and fb
   reach the loop as a pure difference, but fb also drives the follower's
   pull-up, a copy of the OTA's mirror, which vref does not. At slow and
   100 uA the formula read 67.3 degrees where the loop, opened between fb
   and the gate of xm1, had 30.5 on a rail held at 1.45 V and 28.5 on a
   rail held by the limiter on 0.3 mA. The bench now opens the loop there
   and combines a voltage and a current injection (Middlebrook's double
   injection), on both rails, at 0 and 100 uA. A break at the pass gate
   gives the same margins to 0.01 degree on the held rail. On the
   limiter-held rail it reads 6 to 11 degrees lower at 100 uA, because it
   also opens the path by which the pass gate rides the rail (the pass's
   current moves the rail, and xcc and the follower carry the rail to the
   pass gate), which does not pass through fb.

2.42 Phase margin at full load
   With the loop opened at fb (2.41), the first regulator had 35.7, 28.4
   and 41.9 degrees at 100 uA on the limiter-held rail (tt, slow, fast) and
   49.1 at tt with no load. At the 1.2 to 1.65 MHz crossover the lag zero
   near 360 kHz had not returned its phase, the follower's 1.25 uA into the
   1080 um pass gate put a pole near crossover, and the pull-up, a copy of
   the OTA's mirror, carried fb onto the pass gate around the lag network:
   the same 1.25 uA from a fixed bias gave 41.0 instead of 28.5 degrees at
   slow. The pull-up is now seven units biased from ibo and one unit copied
   from the mirror (2.6 uA at balance), the lag network 160 kohm and 4.2 pF
   (zero near 230 kHz), and the replica's sink 3.5 x ibo, which keeps bal
   stiff at no load, where the crossover falls inside the lag network's
   band. ldo_pm is 53.9 to 83.5 degrees over the corners and 50.5 at the
   worst crossing (ss, -20 C, low resistors and capacitors, 100 uA); iq
   rose from 8.95 to 11.53 uA. A break at the pass gate gives the same
   margins on the held rail and 38.9 to 40.8 degrees at 100 uA on the
   limiter-held rail (2.41).

2.43 Pull-up from the fixed bias alone
   With all of the pull-up biased from ibo (12 units, 3 uA) ldo_pm was 54
   degrees or more, but after the chain's release at slow the OTA had to
   slew the larger lag capacitor by about 0.25 V before the pass carried
   the load, and vout had not recovered by the end of the run: vout_v read
   1.172 V, and 1.148 V in slow mismatch sample 9, under the window. The
   unit copied from the mirror turns off as fb falls and lets the follower
   pull the pass gate down at once, and the tail, raised from 7 to 8.5 x ibo
   with the balance resistor cut to 490 kohm so that the OTA's gain stays
   near 15, slews the lag capacitor faster; the lowest vout_v of the 20 slow
   samples is then 1.154 V. Each further unit copied from the mirror costs
   about 1.5 degrees at the worst crossing. The release dip of the brown-out
   bench at slow, a listed miss, fell from 0.944 to 0.896 V for the same
   reason.

3. Power-on reset
=================

3.1 Latch set during bias start-up
   The POR latch woke up set while the bias started, giving a por_n pulse at a
   1.3 V rail at fast and typical. The comparator outputs are now active low,
   capacitors to the supply hold the reset state at power-up, and a smaller
   rail-comparator mirror settles during the bias start-up.

3.2 False crossings in the por bench
   The bench took a crossing at a 0.2 V rail and the falling edge from the
   start-up. A crossing now needs por_n above both vout/2 and 0.4 V, and the
   fall is taken only after the release.

3.3 Comparator delay on the ramp
   A 2 mV/us ramp cost about 8 mV of delay, and the hysteresis at fast fell to
   53.7 mV. The ramp is now 0.75 mV/us (about 2 mV of delay) and the falling
   threshold moved to 1.34 V.

3.4 Brown-out on a fast-falling rail
   On a 0.5 V/us fall at 100 uA the first-cut POR let the rail reach 1.20 V
   with por_n high. Its tap lagged the static ratio by about 51 mV (114 mV of
   rail) behind the pair's gate capacitance and 1.8 Mohm, the 5T output
   slewed on 62 nA, and a power-up capacitor pulled okn toward the release.
   The tap is now a compensated divider, the comparator has a 2.6 uA first
   stage and a second stage, and the power-up capacitors are gone. por_n
   falls within about 70 ns, at a rail of 1.34 V.

3.5 Regular-Vt mirror starved the comparator
   With a pfet_01v8 mirror (\|Vgs\| 0.95 to 1.19 V at 500 nA) the first stage
   had no headroom, and por_n fell only at 1.30 V. The mirror is lvt, in
   strong inversion.

3.6 Release moved at fast
   A second-stage PMOS at L 0.5 um tripped 12.7 mV above balance at ff,
   85 C, and the hysteresis switch at L 0.15 um leaked across the hysteresis
   resistor, so the release read 1.443 V and the hysteresis 49 mV. The second
   stage is at L 2 um and trips at balance, and the switch is at L 1 um.

3.7 Slow release edge
   The series pull-up that the bias detector opens conducted in
   subthreshold while its gate fell slowly, and por_n took about 300 ns to
   rise. Two inverters square the detector's output, and the edge is 2 to
   4 ns.

3.8 Mismatch of the lvt devices
   With lvt devices and the 0.35 um divider, the release spread with a sigma
   of 9.1 mV at fast. A 60 um2 pair, the mirror in strong inversion and a
   0.69 um divider bring it to 4.7 mV.

3.9 Compensated tap out of ratio
   After the pair grew, the capacitive divider stood at 0.36 against the
   resistive 0.44, and por_n fell at 1.26 V. The bottom capacitor is 20 fF.

3.10 A 1 uA second-stage sink
   With 1 uA in the second stage's sink the stage could not hold okn high in
   reset, and the POR released at a 1.30 V rail. The sink is 250 nA.

3.11 Hold inverter in the vout domain
   The set-reset cell's hold inverter ran from vout, and below about 0.9 V
   it had no defined level, so the cell let por_n rise with vout at 0.74
   to 0.94 V in the +6 dBm cold start and at 0.82 V under a slow soft
   start. The inverter now runs from the rail, with a 4 um pfet, so hold is
   high while vout is low. The start-up proxy shows the +6 dBm release
   waiting for vout (1.54 V at tt, after the regulator's overshoot).

Notes 3.12 to 3.18 were met in the POR rework that went with start-up
attempt 5, which was not taken (doc/attempts/ldo_startup_5.md); "now" in
them means that attempt's POR, kept in doc/attempts/ldo_startup_5/, not the
product's POR.

3.12 Clamp on the comparator output
   A low-Vt pfet from the first-stage output to the tail, gate on the
   mirror node, meant to shorten the output swing, held that output below
   the second stage's trip at ff, 85 C (W 4, L 0.35), so the POR never
   released; at W 1, L 1 it moved the fast release by 7 mV and made the tap
   lead a falling rail by 25 mV. Not taken.

3.13 Tail current alone
   Doubling the rail comparator's tail moved the fast release to 1.449 V,
   because the second stage then trips further from balance, and the
   pair's larger gate made the tap lag a 1.1 V/us fall by 12 to 21 mV. The
   second-stage sink is scaled with the tail and xcff rebalances the tap.

3.14 Second stage at L 1 um
   The fast release moved to 1.458 V, because the first stage's gain is
   lowest at ff, 85 C. The second stage keeps L 2.

3.15 False root of the rail divider
   Starting from a rail near 0 V, the solver put the tap and the divider
   near 4 kV in two runs (a brownout run with a 5.2 uA tail at tt, the
   hysteresis fault at slow), where the resistor model's body resistance
   turns negative. An off pfet's drain diode to the rail now bounds the tap.

3.16 Smaller mirror
   A 0.5/2 um mirror saved about 5 ns but widened the fast release's spread
   over the 20 samples from 4.2 to 5.2 mV, worst 1.446 V. Kept at 1/4 um.

3.17 Worst sample moved by new mismatch draws
   Adding a device reorders the mismatch draws; on the new draws the worst
   fast sample released at 1.443 V. A lower divider 0.5 % longer lowered the
   release by 4 mV.

3.18 Vout tap lagged the soft start
   The 12 Mohm vout divider lagged a soft start rising at 0.1 V/us by about
   4 %, so the vout comparator tripped near 1.24 V and the release came at
   the top of the window. A capacitor across each part, in the resistor
   ratio with the pair's gate counted, makes the tap follow vout.

4. Limiter and bias
===================

4.1 Slow bias start-up
   A bias mirror of 5 x 80 um^2 with a 1/40 sense copy took 2 to 4 us to
   start, and the reference overshot to 6.7 uA. The mirror became W 16 L 1 with
   a 1/8 sense copy and a 50 fF hold capacitor, and settled within 2 us; that
   start-up was later replaced (4.10).

4.2 Limiter phase margin over its current range
   With a resistive gate pull-down facing the 100 pF rail, the shunt's gm spans
   about 40 times from 10 uA to 2 mA, and no margin could be had without
   nanofarads. The driver now reads vrect against o1, which is held to vss, and
   the shunt is the output of a current mirror, so crossover stays at 200 to
   360 kHz at every current.

4.3 Shunt on during a cold start
   With o1 compensated only to vss, o1 started at 0 V and the shunt turned on at
   0.95 V, pinning the rail at 1.08 V (the first review's DR4 case A). 0.35 pF
   of o1's capacitance now goes to vrect, and a capacitor lends the tail
   current on a ramp. In cold_start the shunt stays under 1 uA below 1.5 V.

4.4 lim_loop feed trim diverged
   At slow and 10 uA the trim of the rail feed diverged (rail at -0.7 V). A
   .nodeset of 1.6 V on the rail fixed it.

4.5 Clamp too slow from a charged rail
   With the rail just below the threshold, o1 rested 0.16 to 0.6 V under vrect,
   and a 250 nA amplifier slewed o1 into 1 pF at about 0.25 V/us, far too slowly
   for +6 dBm, which lifts the rail from 1.6 to 1.95 V in about 35 ns. The clamp
   reached 2.17 to 2.36 V after an RF pause, and the whole chain overshot to
   2.08 V at 0 dBm. An lvt diode from o1 into the mirror node now holds the
   idle driver at 0.55 V of Vsg, near turn-on, and the loop capacitors sit
   behind 1.5 Mohm, so o1 itself carries about 0.2 pF. The clamp now peaks at
   1.86 to 1.88 V (doc/attempts/lim_clamp_2.md).

4.6 Small o1 capacitance alone
   With only 80 fF on o1 the dominant pole moved up and left 34 degrees of
   margin at 10 uA (tt). The main capacitors stay, behind a series resistor
   that adds a zero near 100 kHz.

4.7 Other ways to speed the clamp
   A resistor in the mirror-diode branch to lower o1 let md fall below the
   tail at a low rail, and the shunt drew 66 uA below 1.5 V on a cold start.
   Compensating at the shunt gate (2 pF to vss) made the gate slow and the
   shunt drew 165 uA below 1.5 V. Both were dropped.

4.8 False operating point from a segmented resistor
   The 1.5 Mohm built from three 0.5 Mohm units gave a false operating point
   in a scratch lim_loop deck at slow and 10 uA (rail 0.14 V, shunt off). It is
   one 0.35 by 240 um unit.

4.9 RF-off intervals are slow to simulate
   With RF off, the rectifier's stages settle as latches and ngspice needs
   about 19 Newton iterations a time point, so a literal 2 us pause ran past
   30 minutes. The clamp's second event starts from a preset released by
   bench switches instead.

4.10 Bias start-up armed by charge
   The start-up was armed by charge on sx, pulled down only by leakage, so
   after a dip to 0.5 V for 10 us the reference was at 6 nA (slow) and
   65 nA (tt) 1 us after the rail returned. It is now armed by the loss of
   the reference: a bias-free pull-up on sy against a 2x sense copy.

4.11 Long pull-up too slow
   With a 4 x 20 um pfet pull-up, sy rose only 0.5 to 0.7 us after the rail
   returned, because the long channel's own charge has to come through it.
   The pull-up is three hvt segments, and 50 fF from sy to the rail fires
   the kick on a fast return.

4.12 Kick into nb too weak
   A kick from pb to nb had only about 0.6 V of gate drive, because during a
   brown-out nb sits at 0.27 to 0.33 V with 1 nA in the loop; slow gave 6 to
   8 nA. The kick's source is now vss.

4.13 Sense copy too weak, then too strong
   A 1:1 copy left sy at 0.15 V at fast against a 345 nA pull-up; a 5/0.5 um
   copy let the kick conduct at fast. The sense is a 2x copy at L 2.

4.14 hvt model rejected at ss
   The hvt pfet at W 0.42 and L 8 to 20 um has a negative pclm at ss, which
   aborts a run without the model-check override. The pull-up is 0.5 um
   wide.

4.15 Driver late on an RF return at ss, -20 C, low RC
   The clamp bench's event 2 at that crossing peaked at 1.967 V on the
   extracted core (`signoff sim` of crossings.toml; 1.936 V at slow). With
   the rail released just under the knee, o1 idles 0.48 V of the driver's Vsg
   and the driver needs about 1.0 V there. As the rail rose at about
   9 V/us, the driver's own gate capacitance (W 16, L 0.5) and o1's part on
   vrect lifted o1 with it, the amplifier began only when the tap passed
   vref at a 1.59 V rail, and it slewed o1 through about 0.3 V into 81 fF
   of high-frequency capacitance while the rail rose another 0.3 V. The
   driver is now L 0.3 and both high-frequency capacitors are halved (27
   and 15 fF): 1.910 V at the crossing, 1.869, 1.880 and 1.851 V at the
   corners, and lim_pm 57.9 degrees or more.

4.16 Other ways to speed the driver
   Tried on a copy of the clamp's event 2 at the crossing with the
   extracted netlist edited (event 1 checked the same way): a tap
   feed-forward of 100 fF gave 1.904 V, but its lead fired the shunt on
   the +6 dBm start from a discharged rail, which then stood at 1.55 V
   after 0.6 us; moving o1's part on vrect to vss did the same. A wider
   driver was worse (1.981 V at W 32), its gate capacitance growing with
   it, and a wider clamp diode as well (1.979 V). L 0.15 and L 0.25 gave
   1.850 and 1.921 V, but the kit's generator contacts every other gate
   from below at those lengths and LVS of the top-contacted row failed.

5. Layout of the core
=====================

5.1 Device cells not found
   gdstk stopped with a missing cell (lim_tail), because Magic names a cell
   saved as build/gds/devices/NAME by its path. The device script now
   changes into that folder before `save` and `gds write`.

5.2 Stray met3 strip
   A 139 um met3 strip ran off the right edge, because a stripe position
   already in core coordinates had the stage centre added again. The
   absolute position is used.

5.3 Metal spacing on finger stripes
   Magic's DRC found m1.2 and m2.2 errors at every pair. The default 0.36 and
   0.4 um via pads sat on stripes 0.48 um apart, and 0.45 um from the next
   strap at the strap ends. Minimum pads are used there (m1 0.26 by 0.36 um,
   m2 0.26 by 0.32 um on stripes, m2 0.37 by 0.28 um at strap ends).

5.4 Met3 notches and minimum area
   0.5 um via pads on 0.4 um tracks at a 0.79 um stub pitch broke m3.2. Pads
   are now as wide as the track, except inside a met2 to met4 stack, where a
   narrow met3 pad broke m3.6 (minimum area) and 0.5 um pads stay.

5.5 MIM spacing
   Limiter tracks and the feed-forward capacitor's plate came within 1.2 to
   1.34 um of another MIM bottom plate (capm.2b, capm.11). The array moved
   5 um to the right and the capacitor moved up.

5.6 Port label off its net
   LVS reported vref one gate short, because its label sat where its track
   does not run. Labels are placed on each track's first stub.

5.7 Limiter rails cut off
   After the array moved, the limiter's vrect and vss wires ended outside the
   capacitor units and LVS found a separate vrect piece. They are routed into
   a unit's top plate and a met3 tab on the plate.

5.8 Limiter wiring loads
   The first extraction gave 20 fF on the tap, 46 fF on o1, 40 fF on g and
   10.4 fF from o1 to g, because every net's track ran the limiter's whole
   width to risers at the far left. The divider now sits next to the pair,
   the pull-down and zero resistors form a second row beside the shunt, the
   risers stand beside their cells, and vss runs between o1 and g. The
   extracted loads are 13.4, 34.5 and 20.6 fF, with 2.4 fF from o1 to g.

5.9 Clamp margin on the extracted core
   The tap's 13.4 fF (3 fF estimated on the schematic) delays the clamp. The
   clamp bench at slow on the extracted core peaks at 1.915 V, 34 mV above
   the schematic's 1.881 V, and the row keeps 35 mV of margin.

5.10 Match tuning from zero initial conditions
   The first tuning pass on the extracted core reported a rectifier
   efficiency of -697 %, because `uic` started the limiter's slow nodes at
   0 V and the shunt conducted milliamperes into the held rail. The tuner
   now starts from an operating point with the stage nodes' initial
   conditions, as the pce bench does.

5.11 Gate resistance left out of extraction
   Extraction gives capacitance only. `make gate-resistance` adds the
   estimated gate resistance to each rectifier transistor (78 ohm a nfet and
   59 ohm a pfet, from 48.2 ohm per square over a third of a finger and one
   poly contact) and runs pce_core at typical on the extracted core with the
   match tuned there: 48.76 % without and 48.42 % with the resistors, so the
   estimate costs 0.34 point. A first run read 46.76 and 48.42 %, because the
   match was rewritten between its two halves, and was discarded.

5.12 Stale device cells
   Redrawing the limiter's driver at a new length gave a cell whose
   stripes the placement script could not find: Magic's `load` opened the
   cell left in build/gds/devices by the last run and drew the new device
   over the old. The gds target now empties that folder first.

6. Benches
==========

6.1 iq bench held to picosecond steps
   With no RF, the cross-coupled stages of the rectifier settle as latches and
   ring the match's inductors against the coupling capacitors near 1.4 GHz, so
   a 40 us transient took 17 minutes. The antenna is a DC path through the
   match at no RF, so the bench ties rfp and rfn to ground through 60 ohm; the
   run now takes 28 s for the same current.

6.2 Transient card in the control block
   `tran 20p {tstop}` inside .control is not evaluated, so ngspice read TSTOP
   as zero. The chain bench now carries a .tran card and calls `run`.

6.3 Norton rail off by tens of millivolts
   A fixed Norton current set for the first regulator left the rail 35 to
   57 mV above vdd in ldo_step once the regulator's draw changed. Each LDO bench
   now holds the rail at vdd for a first operating point, reads the draw, and
   sets the Norton current from it, so the rail reads vdd within 3 mV.

6.4 False operating point in the regulator's DC sweep
   A falling sweep at no load jumped to a false solution (OTA output at
   -0.89 V, vout above the rail) where a plain operating point was sound. The
   sweeps now rise from 1.0 V.

6.5 Time point written twice
   In the first clean-clone CI run the chain at fast and one slow mismatch
   sample gave no figure, because ngspice wrote the last time point twice and
   the wave reader refused a time that did not rise. The reader now keeps one
   copy of a repeated time and still refuses a time that runs backwards.

6.6 Inner nets of the extracted core below the top
   On the extracted core, cold_start and stress stopped at the operating
   point, and lim_leak with an unknown vector. signoff renames a probe such
   as v(xcore.xlim.g) to the extracted xcore.xlim_g only where the drawn
   cell is instantiated at the top of the deck. Below the schematic top the
   path v(xdut.xcore.xlim.g) names no net, and a behavioural source on it
   left a floating node. Benches below the top now spell the flat name
   (xdut.xcore.xlim_g), which the layout labels, and lim_leak reads the
   shunt from a bench copy driven by the labelled gate and the ibl current
   from a 0 V source at the core's pin.

6.7 Whole-circuit runs on the extracted core too slow for CI
   Magic extracts every finger and dummy as a transistor of its own (93
   against 19), and the first whole sign-off run on the extracted core took
   14,566 CPU-s, with a chain run near 440 s and a cold start near 900 s
   while the machine also ran other benches. The rows now simulate the
   extracted core with each transistor's fingers merged into one device with
   nf fingers and the shorted dummies left out (`make extract`), which moves
   pce at typical by 0.04 point. The chain runs 1.1 us instead of 1.8 us,
   0.3 us past the latest release over the corners and slow samples, and the
   chain and the cold start step at 25 ps (17 points a cycle) instead of
   20 ps; the cold start runs 4 us instead of 5 us.

6.8 RF gap stepped by truncation error alone
   With the step limit lifted in the RF gap, the step grew to 152 ns and
   por_n's fall landed inside one 102 ns step; vout at the fall came out
   10 mV off. An envelope corner every 10 ns while it is zero now keeps the
   step under 5.3 ns.

6.9 ldo_loop read through a false operating point
   In start-up attempt 5 (not taken), with the follower's source switch
   of regular-Vt devices, the operating point of ldo_loop at tt and no
   load found the rail at -0.58 V, a false root, and no crossover was
   measured. With the low-Vt switch of that
   attempt the operating point was the regulating one at every corner.

6.10 False roots in ldo_loop's limiter-held state
   With the rail fed 0.3 mA and otherwise free, the operating point of
   ldo_loop found false roots of the resistor model in some designs and
   corners: the rail at -0.8 V, the lag node at 8e14 V, fb at -6e8 V, and
   the POR's lower divider at -3 kV with vout above the rail. A rail pinned
   near the knee instead found the limiter's amplifier at either rail. lag
   and fb now carry off devices whose drain diodes bound them. The bench
   holds the rail through 1 kohm to 1.6 V behind an inductor that opens at
   AC, skips gmin stepping, runs the held rail after a reset, and fails a
   run whose operating point does not regulate. The POR's divider nodes are
   still unbounded.

7. Model
========

7.1 Clamp sweep too short for the divider fault
   With the limiter's clamp moved to 2.1 V by the planted divider fault,
   the model bench's DC sweep, which stopped at 1.9 V, never reached the
   shunt's current and the fit stopped, which is no catch. The sweep runs
   to 2.4 V, and the fit searches the knee within 0.1 V of where the draw
   passes 10 uA.

7.2 Ideal load in the power sweep
   The model's DC sweep of input power with an ideal 100 uA sink on vout
   found a root at -103 V below -4 dBm, where the rectifier cannot supply
   the sink. The record takes 12 kohm on vout and sweeps down from
   +6 dBm.

7.3 POR model slower than the transistors
   With a 50 ns time constant on its bistable nodes the model's POR reset
   at a 1.16 V rail after the RF was lost, against about 1.34 V for the
   transistors on a 0.5 V/us fall. The nodes take 10 ns, and the model
   resets at 1.30 V on the model's 1 V/us fall.

7.4 Resistor-model errors in the regulator's DC runs
   The operating points of bias, regulator and POR print errors of the
   res_xhigh_po model while gmin stepping, and then converge. The bench
   judges each run by its exit status, the simulator's fatal messages and
   the tables it must write, and checks the fitted levels against sane
   ranges.

7.5 Shunt current in the PCE record
   A PCE taken from the held-rail currents as measured, shunt included,
   came out negative above the clamp. The record takes the rectifier's
   part from the model's table and subtracts the limiter's draw at 1.45 V.

7.6 DC clamp under RF
   With the limiter's draw from the DC sweep alone, the model's rail at
   0 dBm and 100 uA sat at 1.61 V against 1.705 V for the transistors at
   tt (5.6 %, row model_vrect). Under RF the limiter settles about 0.1 V
   above its DC knee, and the held-rail RF runs, 20 ns long, end before
   its loop moves (6.3 mA into the shunt at a held 1.7 V). A free-rail
   run at +6 dBm now sets the rise of the knee, and the held-rail runs
   stay below the clamp (0.6, 1.1 and 1.5 V).

7.7 Held-load run started above the knee
   Started at a rail 30 mV above the DC knee, the held-load run's
   operating point had the shunt on at its DC level, which dumped the rail
   to 0.97 V, and a start at 1.6 V had not settled in 0.6 us though the
   settling check passed it once at 1.636 V. The run starts 10 mV under the
   fitted knee, overshoots and settles within 0.35 us.

