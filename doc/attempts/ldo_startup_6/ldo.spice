* ==============================================================================
* ldo.spice    PMOS-pass regulator with soft start, 1.2 V from the rail
* ==============================================================================

* Balance point. The OTA output is tied through xrd to bal, the foot of a
* replica of the pass and the follower, so the systematic offset stays
* small at full load wherever the rail allows regulation. The OTA gain is
* gm times the xrd branch, about 15.

* Compensation. The 200 pF output pole is dominant. xrz and xcc cut the OTA
* gain to about 2.5 above 530 kHz, and xcc returns to the rail so that oa
* and the pass gate ride a rising or falling rail with no slew current.

* Soft start. xm1x, beside the fb device, takes its gate from ss, which xcs
* holds at vout minus the ramp. A copy of xm2 walks ss down, so the OTA
* regulates to the lower of vref and a ramp that starts at the present
* vout and runs on past vref. xm1x works in strong inversion, so its
* handover to xm1 spans about 0.15 V of ss and the ramp eases into vref.

* Reset (rail_low high). The pass gate is held at the rail, the follower's
* source is cut from it, the OTA output is cut from oa, and oa is tied to
* bal. The ramp's sink is opened and nothing else touches ss, so a rail
* reset pauses the ramp and the next release continues from the present
* vout. ss returns to its start only when the bias stops: pu, lifted by a
* rising rail while ibo is absent, ties it to vref and clears ramp_done.

* Current limit. A one-finger copy of the pass, its drain held at vout by
* a cascode on a diode from vout, carries 1/108 of the pass current at the
* pass's own drain voltage. What it carries above 4 x ibo is mirrored 40
* times into the follower's source, whose weak-inversion Vgs then lifts
* the pass gate within nanoseconds. A release from reset, with the pass at
* whatever its preset gives at this corner and drain voltage, and the ramp
* thus stay near 110 to 150 uA. Once ramp_done is set the threshold
* doubles, so the load in regulation and the dropout at slow stay clear of
* it.

.subckt ldo vrect vref ibo rail_low vout ramp_done vss

* ---------------------------------------------------------------- bias input

xmb  ibo  ibo  vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=2 ad=0.18 as=0.18 pd=1.84 ps=1.84      $ diode for the 250 nA of ibo; L 2 keeps the node's gate load small
xmt  tail ibo  vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=2 ad=1.28 as=1.28 pd=9.38 ps=9.38      $ tail, 7 x ibo = 1.75 uA
xmrs bal  ibo  vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=2 ad=0.18 as=0.18 pd=1.84 ps=1.84      $ replica sink, 1 x ibo: bal at the 50 uA point, the pass's preset in reset
xmr2 br2  ibo  vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=2 ad=0.18 as=0.18 pd=1.84 ps=1.84      $ second 1 x ibo outside reset, more than xrd carries at no load, so bal stays a low impedance
xmr3 bal  rail_n br2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ open in reset
xmpn pb   ibo  vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=2 ad=0.18 as=0.18 pd=1.84 ps=1.84      $ 250 nA into the PMOS bias diode
xmpd pb   pb   vrect vrect sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ PMOS bias diode, small gate load so pb settles in 0.5 us

* ---------------------------------------------------------------- balance replica

xmsr sx   sx   vrect vrect sky130_fd_pr__pfet_01v8 w=5.4 l=0.18 ad=1.57 as=1.57 pd=11.38 ps=11.38  $ pass at its 100 uA density
xmfr bal  bal  sx    sx    sky130_fd_pr__pfet_01v8_lvt w=140 l=0.5 nf=20 ad=20.3 as=22.3 pd=140 ps=155  $ follower at its 100 uA density

* ---------------------------------------------------------------- OTA

xm1  mir  fb   tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ W/L 20 lifts the tail out of triode at ss, -20 C; regular Vt keeps oa's floor low
xm1x mir  ss   tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ soft start, low Vt: carries the fb side at ss near vref in strong inversion, so its handover to xm1 spans 0.15 V of ss
xm2  ob   vref tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ matched to xm1
xma  mir  mir  vrect vrect sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long L, mirror matching
xmo  ob   mir  vrect vrect sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to xma

xtgn ob   rail_n   oa   vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ OTA output to oa, open in reset
xtgp ob   rail_low oa   vrect sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ other half of the gate

xrd  oa   bal  vss sky130_fd_pr__res_xhigh_po w=0.35 l=82   $ 600 kohm, sets the OTA gain; at no load it carries less than the replica sink
xrz  oa   lag  vss sky130_fd_pr__res_xhigh_po w=0.35 l=20.5 $ 150 kohm, high-frequency gain near 2.5
xcc  lag  vrect sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6  $ 2 pF, lag zero near 530 kHz; to the rail, so oa rides a rail ramp

* ---------------------------------------------------------------- soft-start ramp

* The sink is a copy of xm1x on ss, as a diode, over a copy of xm2. The
* copy of xm2 sets the rate and slows the ramp while vout runs ahead. The
* diode, four times stronger than xm1x, stops the sink while the OTA output
* is still slewing and ss is under the handover, and lets it run until
* xm1x is off.
xcs  vout ss   sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5                                            $ 220 fF, holds vout minus ss
xm1r ss   ss   sm   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.82 ps=2.82   $ 4x the W/L of xm1x
xm2r sm   vref st   vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58       $ copy of xm2, 1/7: 130 nA at tt walks vout up at 0.6 V/us, 0.3 V/us at slow
xm2x st   rail_n   tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ opens the sink in reset, so ss tied to vref draws nothing from it
* ramp start, while the bias is off
xsin ss   pu   vref vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ ss to vref while pu is high
xsip ss   pun  vref vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ other half of the gate, for pu near the rail
xpin pun  pu   vss  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ inverter
xpip pun  pu   vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ inverter

* ---------------------------------------------------------------- follower and pass

xmf  vss  oa   fs   fs    sky130_fd_pr__pfet_01v8_lvt w=350 l=0.5 nf=50 ad=50.8 as=52.8 pd=350 ps=365  $ low Vt, well on source; L 0.5 lets it turn off at ff, 85 C
xfsp fs   rail_low pg   vrect sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ follower to the pass gate, open in reset; low Vt and wide, so its resistance into the pass gate stays far above crossover
xfsn fs   rail_n   pg   vss   sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ other half of the gate, for low pass gate levels at ss, -20 C
xmpu fs   pb   vrect vrect sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58      $ pull-up, 5 x 250 nA whatever the OTA's state, so the released pass gate lands at its working point
xmpc fs   mir  vrect vrect sky130_fd_pr__pfet_01v8 w=2.85 l=4 ad=0.83 as=0.83 pd=6.28 ps=6.28    $ mirror copy, 0.6 uA at balance, more as the OTA turns the pass off
xmp  vout pg   vrect vrect sky130_fd_pr__pfet_01v8 w=1080 l=0.18 nf=108 ad=156.6 as=159.5 pd=1080 ps=1101  $ 6000 squares, 100 uA at 1.45 V, typical; leaks 20 nA at ff, 85 C

* Adaptive pull-up. A 1/50 copy of the pass feeds the follower's source
* through a 4 uA limit, so the pass turns off quickly from a large current,
* and in dropout the copy cannot load the follower with more than the limit.
xmsn nsl  pg   vrect vrect sky130_fd_pr__pfet_01v8 w=21.6 l=0.18 nf=2 ad=3.13 as=3.13 pd=21.6 ps=21.6  $ 1/50 of the pass
xmsl fs   pb   nsl   vrect sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ limit, 16 x 250 nA

* ---------------------------------------------------------------- current limit

xls  ns   pg   vrect vrect sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one finger of the pass, 1/108
xlc  nd   gc   ns    ns    sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode, at the limit the density of xlr; low Vt keeps ns low while vout is under it
xlr  gc   gc   vout  vout  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ diode from vout, so ns sits at vout at the limit
xlb  gc   ibo  vss   vss   sky130_fd_pr__nfet_01v8 w=0.63 l=4 ad=0.18 as=0.18 pd=1.84 ps=1.84     $ about ibo / 2 for the diode, the limit's only standing draw
xlrf nd   ibo  vss   vss   sky130_fd_pr__nfet_01v8 w=0.63 l=2 m=4 ad=0.18 as=0.18 pd=1.84 ps=1.84    $ 4 x ibo, the pass at 108 uA at tt, through the ramp
xlr2 nd   ibo  nde   vss   sky130_fd_pr__nfet_01v8 w=0.63 l=2 m=4 ad=0.18 as=0.18 pd=1.84 ps=1.84    $ another 4 x ibo once the ramp is done, so the load and dropout stay clear of the limit
xlen nde  rq   vss   vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ switch
xld  nd   nd   vss   vss   sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ takes the excess over the reference
xlm  lpd  nd   vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ x 4
xlpd lpd  lpd  vrect vrect sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ diode
xlp  fs   lpd  vrect vrect sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ x 10 into the follower's source: 40 times the excess lifts the pass gate

* ---------------------------------------------------------------- divider and output

xr1  vout fb   vss sky130_fd_pr__res_xhigh_po w=0.35 l=160.5  $ 1.18 Mohm, upper; 1.24 V at 10 uA, fast, and 1.19 V at 100 uA, slow
xr2  fb   vss  vss sky130_fd_pr__res_xhigh_po w=0.35 l=163    $ 1.2 Mohm, lower
xcf  vout fb   sky130_fd_pr__cap_mim_m3_1 w=5 l=5            $ feed-forward, cancels the tap pole
xfbb fb   vout vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off; its drain diode bounds fb, which only res_xhigh_po holds while vout sits at 0 V in a reset
xco  vout vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=110     $ 200 pF output capacitor

* ---------------------------------------------------------------- reset and hold

* At power-up pu rises with the rail and pulls oa low, so that the replica
* pulls it up to bal quickly once ibo flows and discharges pu.
xbgn oa   rail_low bal  vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ oa to bal in reset
xbgp oa   rail_n   bal  vrect sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ other half of the gate
xcpu pu   vrect sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                  $ 20 fF, pu rises with the rail
xpud pu   ibo  vss  vss   sky130_fd_pr__nfet_01v8 w=1.26 l=1 ad=0.37 as=0.37 pd=3.1 ps=3.1         $ 4 x ibo discharges pu within 0.1 us once ibo flows
xfpr oa   pu   vss  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42       $ pulls oa under bal at power-up
xoab oa   vrect vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off; its drain diode bounds oa, which xrd, xrz and off devices alone would let run to a false root of the resistor model

xrin rail_n rail_low vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ inverter
xrip rail_n rail_low vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ inverter
xmhr pg   rail_n  vrect vrect sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ holds the pass off in reset

* ---------------------------------------------------------------- ramp done

* A set-reset cell on the rail: set once ss has passed the handover with
* vout charged, cleared only by pu with the ramp. ss alone falls early
* while the OTA output slews, so the vout level joins the set path.
xdsr dn   pb       vrect vrect sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.2 as=0.2 pd=2.0 ps=2.0    $ 0.7 uA against the copy of xm1x
xdcp dn   ss       vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ copy of xm1x
xvln vlow vout vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ weak, so vout counts as charged only from about 0.85 V (slow) to 1.15 V (fast)
xvlp vlow vout vrect vrect sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ inverter
xvhn vhigh vlow vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ inverter
xvhp vhigh vlow vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ inverter
xrs1 rqn  dn    rs1   vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ set, ramp past the handover
xrs2 rs1  vhigh vss   vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ and vout charged
xrcl rq   pu    vss   vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ clear with the ramp's start
xqan rqn  rq    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ hold inverter
xqap rqn  rq    vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ weak, the set overrides it
xqbn rq   rqn   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ hold inverter
xqbp rq   rqn   vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ weak, the clear overrides it
xd2n ramp_done rqn vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ output inverter
xd2p ramp_done rqn vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ output inverter

* ---------------------------------------------------------------- wiring

cwoa  oa   vss 5f   $ wire estimate, removed when drawn
cwpg  pg   vss 20f  $ wire estimate, removed when drawn
cwfb  fb   vss 3f   $ wire estimate, removed when drawn
cwmir mir  vss 5f   $ wire estimate, removed when drawn
cwbal bal  vss 5f   $ wire estimate, removed when drawn
cwss  ss   vss 3f   $ wire estimate, removed when drawn
.ends ldo
