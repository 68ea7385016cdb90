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
   pfet_01v8 needs 0.91 to 0.93 V of |Vgs| for 100 uA at 0.25 V of Vds at ss,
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

4. Benches
==========

4.1 iq bench held to picosecond steps
   With no RF, the cross-coupled stages of the rectifier settle as latches and
   ring the match's inductors against the coupling capacitors near 1.4 GHz, so
   a 40 us transient took 17 minutes. The antenna is a DC path through the
   match at no RF, so the bench ties rfp and rfn to ground through 60 ohm; the
   run now takes 28 s for the same current.

4.2 Transient card in the control block
   `tran 20p {tstop}` inside .control is not evaluated, so ngspice read TSTOP
   as zero. The chain bench now carries a .tran card and calls `run`.
