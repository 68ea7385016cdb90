* ==============================================================================
* ldo.spice    PMOS-pass regulator, 1.2 V from the rail
* ==============================================================================

* Balance point. The OTA output is tied through xrd to bal, the foot of a
* replica of the pass and the follower at their 100 uA current densities, so
* the systematic offset vanishes at full load wherever the rail allows
* regulation. The OTA gain is then gm times the xrd branch, about 15, and
* not the intrinsic gain.

* Compensation. The 200 pF output pole is dominant. xrz and xcc cut the OTA
* gain to about 2.5 above 360 kHz, so crossover at 100 uA stays between 0.9
* and 1.5 MHz over the corners. xcc returns to the rail, not to vss, so oa
* and the pass gate follow a rising or falling rail with no slew current
* and vout stays in regulation while the RF is lost, down to the dropout.

* Headroom. At ss, -20 C and a 1.45 V rail the stack is the OTA output
* (0.21 V), the low-Vt follower (0.37 V) and the pass (0.87 V).

* The pass gate has no sense diode. In dropout such a diode conducts tens of
* uA through the follower, and a rail fed through the rectifier's output
* resistance then settles near 1.05 V with the regulator held in dropout.

* fb, the divider tap, and fbin, the OTA's feedback input, are joined
* outside the cell, so that ldo_loop can open the loop at the only gate on
* the tap.

.subckt ldo vrect vref ibo fb fbin vout vss

* ---------------------------------------------------------------- bias input

xmb  ibo  ibo  vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08      $ diode for the 250 nA of ibo
xmt  tail ibo  vss vss sky130_fd_pr__nfet_01v8 w=8.75 l=4 ad=2.54 as=2.54 pd=18.08 ps=18.08    $ tail, 7 x ibo = 1.75 uA
xmrs bal  ibo  vss vss sky130_fd_pr__nfet_01v8 w=2.5  l=4 ad=0.73 as=0.73 pd=5.58 ps=5.58      $ replica sink, 2 x ibo

* ---------------------------------------------------------------- balance replica

xmsr sx   sx   vrect vrect sky130_fd_pr__pfet_01v8 w=5.4 l=0.18 ad=1.57 as=1.57 pd=11.38 ps=11.38  $ pass at its 100 uA density
xmfr bal  bal  sx    sx    sky130_fd_pr__pfet_01v8_lvt w=140 l=0.5 nf=20 ad=20.3 as=22.3 pd=140 ps=155  $ follower at its 100 uA density

* ---------------------------------------------------------------- OTA

xm1  mir  fbin tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58      $ regular Vt keeps tail low for headroom
xm2  oa   vref tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58      $ matched to xm1
xma  mir  mir  vrect vrect sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long L, mirror matching
xmo  oa   mir  vrect vrect sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to xma

xrd  oa   bal  vss sky130_fd_pr__res_xhigh_po w=0.35 l=82   $ 600 kohm, sets the OTA gain near 15
xrz  oa   lag  vss sky130_fd_pr__res_xhigh_po w=0.35 l=20.5 $ 150 kohm, high-frequency gain near 2.5
xcc  lag  vrect sky130_fd_pr__cap_mim_m3_1 w=38 l=38  $ 2.9 pF, lag zero near 360 kHz; to the rail, so oa rides a rail ramp

* ---------------------------------------------------------------- follower and pass

xmf  vss  oa   pg   pg    sky130_fd_pr__pfet_01v8_lvt w=350 l=0.5 nf=50 ad=50.8 as=52.8 pd=350 ps=365  $ low Vt, well on source; L 0.5 lets it turn off at ff, 85 C
xmpu pg   mir  vrect vrect sky130_fd_pr__pfet_01v8 w=5.7 l=4 ad=1.65 as=1.65 pd=11.98 ps=11.98    $ pull-up, 1.25 uA at balance
xmp  vout pg   vrect vrect sky130_fd_pr__pfet_01v8 w=1080 l=0.18 nf=108 ad=156.6 as=159.5 pd=1080 ps=1101  $ 6000 squares, 100 uA at 1.45 V, typical; leaks 20 nA at ff, 85 C

* ---------------------------------------------------------------- divider and output

xr1  vout fb   vss sky130_fd_pr__res_xhigh_po w=0.35 l=160.5  $ 1.18 Mohm, upper; 1.24 V at 10 uA, fast, and 1.19 V at 100 uA, slow
xr2  fb   vss  vss sky130_fd_pr__res_xhigh_po w=0.35 l=163    $ 1.2 Mohm, lower
xcf  vout fb   sky130_fd_pr__cap_mim_m3_1 w=5 l=5            $ feed-forward, cancels the tap pole
xco  vout vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=110     $ 200 pF output capacitor

* ---------------------------------------------------------------- wiring

cwoa  oa  vss 5f   $ wire estimate, removed when drawn
cwpg  pg  vss 20f  $ wire estimate, removed when drawn
cwfb  fb  vss 3f   $ wire estimate, removed when drawn
cwmir mir vss 5f   $ wire estimate, removed when drawn
cwbal bal vss 5f   $ wire estimate, removed when drawn
.ends ldo
