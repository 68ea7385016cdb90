* ==============================================================================
* ldo.spice    PMOS-pass regulator, 1.2 V from the rail
* ==============================================================================

* Balance point. The OTA output is tied through xrd to bal, the foot of a
* replica of the pass and the follower at their 100 uA current densities, so
* the systematic offset vanishes at full load wherever the rail allows
* regulation. The OTA gain is then gm times the xrd branch, about 15, and
* not the intrinsic gain.

* Compensation. The 200 pF output pole is dominant. xrz and xcc cut the OTA
* gain above a lag zero near 230 kHz, well under the 100 uA crossover of
* 1.1 to 1.7 MHz. xcc returns to the rail, not to vss, so oa and the pass gate
* follow a rising or falling rail with no slew current and vout stays in
* regulation while the RF is lost, down to the dropout. At no load the
* crossover falls to 20 to 50 kHz, inside the lag network's band; the
* replica's sink of 3.5 x ibo keeps bal stiff there, which holds the OTA's
* gain and its lag down.

* Follower. Most of its pull-up is a fixed 7 x ibo (1.75 uA), so the
* follower costs 6 to 9 degrees at the 100 uA crossover. One unit copied from
* the OTA's mirror (0.9 uA at balance) turns off when fb falls and lets the
* follower pull the pass gate down on a load step before the OTA has slewed
* the lag capacitor. A pull-up copied whole from the mirror carried fb onto
* the pass gate around the lag network.

* Headroom. At ss, -20 C and a 1.45 V rail the stack is the OTA output
* (0.17 V), the low-Vt follower (0.41 V) and the pass (0.87 V).

* The pass gate has no sense diode. In dropout such a diode conducts tens of
* uA through the follower, and a rail fed through the rectifier's output
* resistance then settles near 1.05 V with the regulator held in dropout.

* fb, the divider tap, and fbin, the OTA's feedback input, are joined
* outside the cell, so that ldo_loop can open the loop at the only gate on
* the tap.

.subckt ldo vrect vref ibo fb fbin vout vss

* ---------------------------------------------------------------- bias input

xmb  ibo  ibo  vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08      $ diode for the 250 nA of ibo
xmt  tail ibo  vss vss sky130_fd_pr__nfet_01v8 w=10.625 l=4 ad=3.08 as=3.08 pd=21.83 ps=21.83  $ tail, 8.5 x ibo = 2.1 uA, slews the lag capacitor
xmrs bal  ibo  vss vss sky130_fd_pr__nfet_01v8 w=4.375 l=4 ad=1.27 as=1.27 pd=9.33 ps=9.33     $ replica sink, 3.5 x ibo
xmnb pbu  ibo  vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08      $ pull-up reference, 1 x ibo

* ---------------------------------------------------------------- balance replica

xmsr sx   sx   vrect vrect sky130_fd_pr__pfet_01v8 w=9.45 l=0.18 ad=2.74 as=2.74 pd=19.48 ps=19.48  $ pass at its 100 uA density
xmfr bal  bal  sx    sx    sky130_fd_pr__pfet_01v8_lvt w=119 l=0.5 nf=17 ad=18.27 as=18.27 pd=126 ps=126  $ follower at its 2.6 uA density

* ---------------------------------------------------------------- OTA

xm1  mir  fbin tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58      $ regular Vt keeps tail low for headroom
xm2  oa   vref tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58      $ matched to xm1
xma  mir  mir  vrect vrect sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long L, mirror matching
xmo  oa   mir  vrect vrect sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to xma

xrd  oa   bal  vss sky130_fd_pr__res_xhigh_po w=0.35 l=67.5 $ 490 kohm, sets the OTA gain near 15
xrz  oa   lag  vss sky130_fd_pr__res_xhigh_po w=0.35 l=22   $ 160 kohm, sets the gain above the lag zero
xcc  lag  vrect sky130_fd_pr__cap_mim_m3_1 w=46 l=46  $ 4.2 pF, lag zero near 230 kHz; to the rail, so oa rides a rail ramp

* lag is held at DC by xrz alone, and the resistor model's false roots put
* it at 1e14 V in an operating point. Off devices' drain diodes bound it.
xbl1 lag  vrect vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbl2 lag  vss   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- follower and pass

xmf  vss  oa   pg   pg    sky130_fd_pr__pfet_01v8_lvt w=350 l=0.5 nf=50 ad=50.8 as=52.8 pd=350 ps=365  $ low Vt, well on source; L 0.5 lets it turn off at ff, 85 C
xmpb pbu  pbu  vrect vrect sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ pull-up diode
xmpu pg   pbu  vrect vrect sky130_fd_pr__pfet_01v8 w=4 l=4 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fixed pull-up, 7 units of the diode
xmpr pg   mir  vrect vrect sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ pull-up copied from the mirror, one unit
xmp  vout pg   vrect vrect sky130_fd_pr__pfet_01v8 w=1080 l=0.18 nf=108 ad=156.6 as=159.5 pd=1080 ps=1101  $ 6000 squares, 100 uA at 1.45 V, typical; leaks 20 nA at ff, 85 C

* ---------------------------------------------------------------- divider and output

xr1  vout fb   vss sky130_fd_pr__res_xhigh_po w=0.35 l=160.5  $ 1.18 Mohm, upper; 1.24 V at 10 uA, fast, and 1.19 V at 100 uA, slow
xr2  fb   vss  vss sky130_fd_pr__res_xhigh_po w=0.35 l=163    $ 1.2 Mohm, lower
xcf  vout fb   sky130_fd_pr__cap_mim_m3_1 w=5 l=5            $ feed-forward, cancels the tap pole

* fb is held at DC by the divider alone, and an operating point put it at
* -6e8 V, a false root of the resistor model. Off devices' drain diodes
* bound it.
xbf1 fb   vrect vrect vrect sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbf2 fb   vss   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xco  vout vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=110     $ 200 pF output capacitor

* ---------------------------------------------------------------- wiring

cwoa  oa  vss 5f   $ wire estimate, removed when drawn
cwpg  pg  vss 20f  $ wire estimate, removed when drawn
cwfb  fb  vss 3f   $ wire estimate, removed when drawn
cwmir mir vss 5f   $ wire estimate, removed when drawn
cwbal bal vss 5f   $ wire estimate, removed when drawn
cwpbu pbu vss 5f   $ wire estimate, removed when drawn
.ends ldo
