* ==============================================================================
* por.spice    Power-on reset on the rail and the regulated output
* ==============================================================================

* The rail comparator compares tap with vref, and its output okn goes low
* once the rail is high enough. While okn is high, xsw shorts xrd, so the
* rail must reach 1.41 V. After release the tap ratio rises and the rail
* must fall to 1.34 V. A second comparator holds the release until vout is
* above about 1.12 V, because the rail passes 1.41 V long before the 200 pF
* output has charged. Both comparator outputs are active low, so that high,
* their power-up state, means reset. The output gate is a set-reset cell in
* the vout domain. Release needs both comparators and only the rail
* comparator resets, so a sag of vout under load does not toggle por_n.

.subckt por vrect vref ibp vout por_n vss

* ---------------------------------------------------------------- rail divider, 7.2 Mohm

xra1 vrect ra1  vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.7  $ upper, 4 x 1.0 Mohm
xra2 ra1   ra2  vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.7  $ upper segment
xra3 ra2   ra3  vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.7  $ upper segment
xra4 ra3   tap  vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.7  $ upper segment
xrc1 tap   rc1  vss sky130_fd_pr__res_xhigh_po w=0.35 l=134    $ lower, 3 x 0.99 Mohm
xrc2 rc1   rc2  vss sky130_fd_pr__res_xhigh_po w=0.35 l=134    $ lower segment
xrc3 rc2   hys  vss sky130_fd_pr__res_xhigh_po w=0.35 l=134    $ lower segment
xrd  hys   vss  vss sky130_fd_pr__res_xhigh_po w=0.35 l=38     $ 280 kohm, falling threshold 1.34 V

* ---------------------------------------------------------------- output divider, 12 Mohm

xvt1 vout  vt1  vss sky130_fd_pr__res_xhigh_po w=0.35 l=189    $ upper, 4 x 1.39 Mohm
xvt2 vt1   vt2  vss sky130_fd_pr__res_xhigh_po w=0.35 l=189    $ upper segment
xvt3 vt2   vt3  vss sky130_fd_pr__res_xhigh_po w=0.35 l=189    $ upper segment
xvt4 vt3   vtap vss sky130_fd_pr__res_xhigh_po w=0.35 l=189    $ upper segment
xvb1 vtap  vb1  vss sky130_fd_pr__res_xhigh_po w=0.35 l=218    $ lower, 4 x 1.61 Mohm
xvb2 vb1   vb2  vss sky130_fd_pr__res_xhigh_po w=0.35 l=218    $ lower segment
xvb3 vb2   vb3  vss sky130_fd_pr__res_xhigh_po w=0.35 l=218    $ lower segment
xvb4 vb3   vss  vss sky130_fd_pr__res_xhigh_po w=0.35 l=218    $ lower segment

* ---------------------------------------------------------------- bias

xmb  ibp   ibp  vss vss sky130_fd_pr__nfet_01v8 w=1.25  l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08  $ diode for the 250 nA of ibp
xmtr tailr ibp  vss vss sky130_fd_pr__nfet_01v8 w=0.625 l=4 ad=0.18 as=0.18 pd=1.83 ps=1.83  $ rail comparator tail, 125 nA
xmtv tailv ibp  vss vss sky130_fd_pr__nfet_01v8 w=0.625 l=4 ad=0.18 as=0.18 pd=1.83 ps=1.83  $ output comparator tail, 125 nA

* ---------------------------------------------------------------- rail comparator

xm1r mirr  vref tailr vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 20 um2, offset x 2.35 at the rail
xm2r okn   tap  tailr vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matched to xm1r
xmar mirr  mirr vrect vrect sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 9 um2, settles within the bias start
xmor okn   mirr vrect vrect sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matched to xmar

* ---------------------------------------------------------------- output comparator

xm1v mirv  vref tailv vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ loose threshold, smaller pair
xm2v voutn vtap tailv vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to xm1v
xmav mirv  mirv vrect vrect sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror
xmov voutn mirv vrect vrect sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to xmav

* ---------------------------------------------------------------- power-up state

* The bias starts microseconds after the rail, and an unbiased 5T output
* can settle low. These capacitors lift okn, voutn and hold with their
* supplies, so the comparators read reset and the set-reset cell starts in
* reset. On the rail ramp of the benches they carry well under 1 nA.
xcuk vrect okn   sky130_fd_pr__cap_mim_m3_1 w=3 l=3   $ 20 fF, okn starts high
xcuv vrect voutn sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ 53 fF, voutn starts high
xcuh vout  hold  sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ 53 fF, hold starts high

* ---------------------------------------------------------------- hysteresis switch

xsw  hys   okn  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a few kohm against 280 kohm

* ---------------------------------------------------------------- set-reset output, vout domain

* por_n = not(okn or (voutn and hold)), hold = not por_n
xsn1 por_n okn   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ reset
xsn2 por_n voutn sn   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ held low until vout is up
xsn3 sn    hold  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ released once por_n is high
xsp1 sp    okn   vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ series pull-up
xsp2 por_n voutn sp   vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ parallel pair
xsp3 por_n hold  sp   vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ parallel pair
xhn  hold  por_n vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ hold inverter
xhp  hold  por_n vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ hold inverter
xpd  por_n vss   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-down while vout is absent

* ---------------------------------------------------------------- wiring

cwtap  tap  vss 3f  $ wire estimate, removed when drawn
cwvtap vtap vss 3f  $ wire estimate, removed when drawn
cwokn  okn   vss 5f  $ wire estimate, removed when drawn
cwvn   voutn vss 5f  $ wire estimate, removed when drawn
cwhold hold  vss 3f  $ wire estimate, removed when drawn
.ends por
