* ==============================================================================
* lim.spice    Referenced shunt limiter with a current-mirror shunt
* ==============================================================================

* The 5T amplifier integrates the tap error on o1. Below the threshold o1
* rests one lvt Vgs above the mirror diode, so the driver idles about 0.4 V
* short of turn-on and a rail step reaches it through the coupling to vss.
* The loop capacitors sit behind 1.5 Mohm, so o1 itself carries only its
* 42 fF high-frequency part, the driver's gate and its wiring, and the
* amplifier slews it within tens of ns on an RF return.

.subckt lim vrect vref ibl vss

* ---------------------------------------------------------------- divider, vrect/2.67

xru1 vrect u1  vss sky130_fd_pr__res_xhigh_po w=0.35 l=80  $ 0.5 Mohm unit, 8 units draw 0.4 uA at 1.6 V
xru2 u1    u2  vss sky130_fd_pr__res_xhigh_po w=0.35 l=80  $ unit
xru3 u2    u3  vss sky130_fd_pr__res_xhigh_po w=0.35 l=80  $ unit
xru4 u3    u4  vss sky130_fd_pr__res_xhigh_po w=0.35 l=80  $ unit
xru5 u4    tap vss sky130_fd_pr__res_xhigh_po w=0.35 l=80  $ unit
xrd1 tap   d1  vss sky130_fd_pr__res_xhigh_po w=0.35 l=80  $ unit
xrd2 d1    d2  vss sky130_fd_pr__res_xhigh_po w=0.35 l=80  $ unit
xrd3 d2    vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=80  $ unit

* The feed-forward capacitor is a little larger than the tap pole needs. Its
* lead of about 10 ns lowers the threshold by about 0.1 V on a 10 V/us rise
* and by less than 0.05 V on a 0 dBm start.
xcff tap vrect sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ 50 fF, bottom plate on vrect

* ---------------------------------------------------------------- 5T amplifier

xmtd ibl  ibl  vss  vss   sky130_fd_pr__nfet_01v8_lvt w=2  l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58   $ bias input diode
xmt  tail ibl  vss  vss   sky130_fd_pr__nfet_01v8_lvt w=2  l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 250 nA tail, 1:1
xma  o1   tap  tail vss   sky130_fd_pr__nfet_01v8_lvt w=4  l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58   $ weak inversion, 8 um2 for offset
xmb  md   vref tail vss   sky130_fd_pr__nfet_01v8_lvt w=4  l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58   $ matches xma
xmld md   md   vrect vrect sky130_fd_pr__pfet_01v8    w=2  l=1   ad=0.58 as=0.58 pd=4.58  ps=4.58   $ mirror diode
xmlo o1   md   vrect vrect sky130_fd_pr__pfet_01v8    w=2  l=1   ad=0.58 as=0.58 pd=4.58  ps=4.58   $ matches xmld

* Below the threshold xmcl returns the mirror current into md, so o1 rests
* near md + 0.4 V at no extra current. md is the rail less a pfet Vsg, which
* tracks the driver over corners.
xmcl o1   o1   md   vss   sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58  $ wide, low Vgs at 250 nA

* A ramp on vrect lends the tail C dV/dt, so the amplifier keeps up with a
* start-up ramp even before the bias runs.
xcinj ibl vrect sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, 2 uA at 2 V/us, bottom plate on vrect

* ---------------------------------------------------------------- compensation

* Both parts of o1 are split 0.65 to vss and 0.35 to vrect. The part on vrect
* keeps the driver off while a discharged rail rises before the amplifier has
* headroom. The series resistor adds a zero near 100 kHz and isolates the
* main capacitors from fast steps.
xrz  o1 oc    vss sky130_fd_pr__res_xhigh_po w=0.35 l=240  $ 1.5 Mohm, zero below crossover; drawn as three 80 um units in series
xcc1 oc vss   sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9  $ 650 fF, sets the slow loop
xcc2 oc vrect sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1  $ 350 fF, bottom plate on vrect
xcf1 o1 vss   sky130_fd_pr__cap_mim_m3_1 w=3.5  l=3.5   $ 27 fF, high-frequency part; small, so o1 slews fast on an RF return
xcf2 o1 vrect sky130_fd_pr__cap_mim_m3_1 w=2.6  l=2.6   $ 15 fF, bottom plate on vrect

* ---------------------------------------------------------------- driver and shunt

* The driver's gate capacitance to the rail drags o1 up with a rising rail
* and delays turn-on when RF returns to an idle limiter; L 0.3 keeps it
* small and is the shortest the top-contacted generator cell takes.
xmd   g     o1  vrect vrect sky130_fd_pr__pfet_01v8   w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 50 uA at 2 mA of shunt, fed from vrect
xrpd  g     vss vss         sky130_fd_pr__res_xhigh_po w=0.35 l=80                                   $ 0.5 Mohm, bias-free pull-down
xmdio g     g   vss   vss   sky130_fd_pr__nfet_01v8   w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ mirror input, 1/40 of the shunt
xmsh  vrect g   vss   vss   sky130_fd_pr__nfet_01v8   w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ 2 mA near Vgs 1.1 V, L 0.5 for leakage

.ends lim
