* ==============================================================================
* por.spice    Power-on reset on the rail and the regulated output
* ==============================================================================

* The rail comparator compares tap with vref, and its output okn goes low
* once the rail is high enough. While okn is high, xsw shorts xrd, so the
* rail must reach 1.425 V. After release the tap ratio rises and the rail
* must fall to 1.371 V. A second comparator holds the release until vout is
* above about 1.175 V, inside the regulation window, because the rail passes
* 1.425 V long before the 200 pF output has charged. The regulator's
* ramp_done holds it too, until the soft start has passed vref. Both
* comparator outputs are active low, so that high means reset. The output
* gate is a set-reset cell in the vout domain, except its hold inverter,
* which runs from the rail: powered from vout it had no defined level below
* about 0.9 V, and the latch released with vout at 0.74 to 0.94 V in a
* +6 dBm cold start.
* Release needs the rail, vout and ramp_done, and only the rail comparator
* resets, so a sag of vout under load does not toggle por_n.

* Brown-out. With the RF lost at 100 uA the rail falls at about 1.1 V/us,
* and vout sags while the regulator follows, about 0.12 mV a nanosecond at
* slow. xcff and xcbt make the tap a compensated divider, so it follows the
* falling rail without the lag of its gate load, and a second stage on the
* rail comparator sources microamperes into okn once the pair tips. por_n
* falls about 46 ns after the rail passes its falling threshold.

* Power-up. Until the bias runs the comparator outputs are not driven, so
* the pull-up of por_n goes through xsb, which stays open while bok is high.
* bok rises with the rail through xcbk and is pulled down only by a sink
* from the bias. A fast rise of the rail can lift bok, which opens the
* pull-up but never pulls por_n low.

* rail_low tells the regulator to hold its soft start. It is high while okn
* holds the reset or bok is high, so it has a level before the bias runs.

.subckt por vrect vref ibp vout ramp_done rail_low por_n vss

* ---------------------------------------------------------------- rail divider, 7.1 Mohm

xra1 vrect ra1  vss sky130_fd_pr__res_xhigh_po w=0.69 l=317.2  $ upper, 4 x 1.0 Mohm, 0.69 um for matching
xra2 ra1   ra2  vss sky130_fd_pr__res_xhigh_po w=0.69 l=317.2  $ upper segment
xra3 ra2   ra3  vss sky130_fd_pr__res_xhigh_po w=0.69 l=317.2  $ upper segment
xra4 ra3   tap  vss sky130_fd_pr__res_xhigh_po w=0.69 l=317.2  $ upper segment
xrc1 tap   rc1  vss sky130_fd_pr__res_xhigh_po w=0.69 l=309.65 $ lower, 3 x 0.977 Mohm, release 1.425 V
xrc2 rc1   rc2  vss sky130_fd_pr__res_xhigh_po w=0.69 l=309.65 $ lower segment
xrc3 rc2   hys  vss sky130_fd_pr__res_xhigh_po w=0.69 l=309.65 $ lower segment
xrd  hys   vss  vss sky130_fd_pr__res_xhigh_po w=0.69 l=69.0   $ 218 kohm, falling threshold 1.371 V

* tap follows a rail ramp
xcff vrect tap  sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45  $ 218 fF, feed-forward across the upper part, in ratio with the pair gate at tt
xcbt tap   vss  sky130_fd_pr__cap_mim_m3_1 w=3 l=3            $ 20 fF, with the pair gate the lower part

* In two runs from a rail at or near 0 V the solver put tap and the divider
* near 4 kV, a false root of the res_xhigh_po model, and with only tap bound
* a mismatch sample stopped at t = 0 on an overflow in xrc2. Every node of
* the chain has an off PMOS whose drain diode to the rail bounds it.
xtc  tap   vrect vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off, minimum size; its drain diode is the bound
xda1 ra1   vrect vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off, minimum size, as xtc
xda2 ra2   vrect vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off, minimum size, as xtc
xda3 ra3   vrect vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off, minimum size, as xtc
xdc1 rc1   vrect vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off, minimum size, as xtc
xdc2 rc2   vrect vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off, minimum size, as xtc
xdh  hys   vrect vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off, minimum size; xsw's drain diode bounds hys only from below

* ---------------------------------------------------------------- output divider, 12 Mohm

xvt1 vout  vt1  vss sky130_fd_pr__res_xhigh_po w=0.35 l=198.5  $ upper, 4 x 1.46 Mohm
xvt2 vt1   vt2  vss sky130_fd_pr__res_xhigh_po w=0.35 l=198.5  $ upper segment
xvt3 vt2   vt3  vss sky130_fd_pr__res_xhigh_po w=0.35 l=198.5  $ upper segment
xvt4 vt3   vtap vss sky130_fd_pr__res_xhigh_po w=0.35 l=198.5  $ upper segment
xvb1 vtap  vb1  vss sky130_fd_pr__res_xhigh_po w=0.35 l=208.5  $ lower, 4 x 1.53 Mohm, vout threshold 1.175 V
xvb2 vb1   vb2  vss sky130_fd_pr__res_xhigh_po w=0.35 l=208.5  $ lower segment
xvb3 vb2   vb3  vss sky130_fd_pr__res_xhigh_po w=0.35 l=208.5  $ lower segment
xvb4 vb3   vss  vss sky130_fd_pr__res_xhigh_po w=0.35 l=208.5  $ lower segment

* vtap follows a rising vout; without it the tap lagged a 0.1 V/us soft
* start by 4 % and the release came near 1.24 V
xcfv vout  vtap sky130_fd_pr__cap_mim_m3_1 w=7 l=7      $ 100 fF across the upper part
xcbv vtap  vss  sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5  $ 25 fF, with the pair gate the lower part, in the resistor ratio

* vout sits at 0 V through a long reset, which leaves this chain as the rail
* divider was at a 0 V rail. Each node has an off PMOS whose drain diode to
* vout bounds it.
xdt1 vt1   vout vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off, minimum size, as xtc
xdt2 vt2   vout vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off, minimum size, as xtc
xdt3 vt3   vout vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off, minimum size, as xtc
xdv  vtap  vout vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off, minimum size, as xtc
xdb1 vb1   vout vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off, minimum size, as xtc
xdb2 vb2   vout vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off, minimum size, as xtc
xdb3 vb3   vout vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off, minimum size, as xtc

* ---------------------------------------------------------------- bias

xmb  ibp   ibp  vss vss sky130_fd_pr__nfet_01v8 w=1.25  l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08  $ diode for the 250 nA of ibp
xmtr tailr ibp  vss vss sky130_fd_pr__nfet_01v8 w=15    l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ rail comparator tail, 3.9 uA for speed (the narrow diode has the higher Vt)
xmsk okn   ibp  vss vss sky130_fd_pr__nfet_01v8 w=1.875 l=4 ad=0.54 as=0.54 pd=4.33 ps=4.33  $ second stage sink, 375 nA, scaled with the tail so the trip stays put
xmtv tailv ibp  vss vss sky130_fd_pr__nfet_01v8 w=0.625 l=4 ad=0.18 as=0.18 pd=1.83 ps=1.83  $ output comparator tail, 125 nA
xmbk bok   ibp  vss vss sky130_fd_pr__nfet_01v8 w=0.42  l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 100 nA, bok falls after the comparators settle

* ---------------------------------------------------------------- rail comparator

* tap drives the diode side, so okn rises as the tap falls below vref
xm1r mirr  tap  tailr vss sky130_fd_pr__nfet_01v8_lvt w=30 l=2 nf=6 ad=4.35 as=5.8 pd=30 ps=40.6  $ 60 um2 for offset, x 2.37 at the rail; low Vt keeps the tail in saturation
xm2r cmp   vref tailr vss sky130_fd_pr__nfet_01v8_lvt w=30 l=2 nf=6 ad=4.35 as=5.8 pd=30 ps=40.6  $ matched to xm1r
xmar mirr  mirr vrect vrect sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong inversion, low gm hides its mismatch; low Vt for headroom
xmor cmp   mirr vrect vrect sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to xmar
xmcs okn   cmp  vrect vrect sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ trips near balance, small gate; at L 0.5 the trip moved at ff, 85 C

* ---------------------------------------------------------------- output comparator

xm1v mirv  vref tailv vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ loose threshold, smaller pair
xm2v voutn vtap tailv vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to xm1v
xmav mirv  mirv vrect vrect sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror
xmov voutn mirv vrect vrect sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to xmav

* ---------------------------------------------------------------- bias detector

xcbk vrect bok sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 53 fF, bok starts at the rail

* two inverters square the slow fall of bok, so the release edge is sharp
xi1n bokn  bok   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, brief shoot-through
xi1p bokn  bok   vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, brief shoot-through
xi2n bokd  bokn  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, brief shoot-through
xi2p bokd  bokn  vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, brief shoot-through

* ---------------------------------------------------------------- soft-start input and rail_low

xrin rampn ramp_done vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum inverter
xrip rampn ramp_done vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ on the rail, as ramp_done

* rail_low = okn or bokd, a NOR gate and an inverter on the rail
xln1 lowx  okn   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum size
xln2 lowx  bokd  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum size
xlp1 lp    okn   vrect vrect sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, twice as wide
xlp2 lowx  bokd  lp    vrect sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, twice as wide
xlon rail_low lowx vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ drives about 20 fF of gates
xlop rail_low lowx vrect vrect sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ low Vt, so rail_low is high from a 0.6 V rail at slow

* ---------------------------------------------------------------- hysteresis switch

xsw  hys   okn  vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 6 kohm against 218 kohm; at L 0.15 it leaked across xrd at ff, 85 C

* ---------------------------------------------------------------- set-reset output, vout domain

* por_n = not(okn or ((voutn or rampn) and hold)), hold = not por_n
xsn1 por_n okn   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ reset
xsn2 por_n voutn sn   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ held low until vout is up
xsn4 por_n rampn sn   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ held low until the soft start ends
xsn3 sn    hold  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ released once por_n is high
xsb  sb    bokd  vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ open until the bias runs, wide for the stack
xsp1 sp    okn   sb   vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ series pull-up
xsp4 sq    rampn sp   vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ set branch, in series with xsp2
xsp2 por_n voutn sq   vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ set branch
xsp3 por_n hold  sp   vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ hold branch, parallel to the set branch
xhn  hold  por_n vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ hold inverter
xhp  hold  por_n vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ on the rail, so hold is high while vout is low; L 4 keeps it weak against xhn with por_n at vout
xpd  por_n vss   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-down while vout is absent

* ---------------------------------------------------------------- wiring

cwtap  tap   vss 3f  $ wire estimate, removed when drawn
cwvtap vtap  vss 3f  $ wire estimate, removed when drawn
cwcmp  cmp   vss 3f  $ wire estimate, removed when drawn
cwokn  okn   vss 5f  $ wire estimate, removed when drawn
cwvn   voutn vss 5f  $ wire estimate, removed when drawn
cwbok  bok   vss 3f  $ wire estimate, removed when drawn
cwhold hold  vss 3f  $ wire estimate, removed when drawn
cwramp rampn vss 3f  $ wire estimate, removed when drawn
cwlow  lowx  vss 3f  $ wire estimate, removed when drawn
.ends por
