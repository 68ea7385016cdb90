* ==============================================================================
* rect.spice    Two-stage cross-coupled differential bridge rectifier
* ==============================================================================

* Each stage is a bridge of a cross-coupled nfet_01v8_lvt pair and pfet_01v8
* pair, as in "High Data-Rate, Battery-Free, Active Millimeter-Wave
* Identification Technologies", section 3.3. The stages are stacked for DC and
* fed in parallel for RF, each through its own MIM coupling capacitors, so the
* input nodes of each stage find their own DC level.

.subckt rect rfp rfn vrect vss

* The kit's models carry no gate resistance, so the fingers are kept at 1.5
* and 3 um to hold the real one below 50 ohm a device, drains inside.

* ---------------------------------------------------------------- stage 1, vss to vmid

* The coupling capacitors have their bottom plates on rfp and rfn, where the
* match drives them, so they load the stage nodes least. Every MIM here
* names its top plate first.

xc1p  in1p rfp  sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ 1.27 pF, 14x the 89 fF that each stage node loads
xc1n  in1n rfn  sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ matches xc1p

xn1p  in1p in1n vss  vss  sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.31 pd=7.16 ps=10.74   $ lvt, 0.13 V under nfet_01v8; sets 1.1 kohm input
xn1n  in1n in1p vss  vss  sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.31 pd=7.16 ps=10.74   $ matches xn1p
xp1p  in1p in1n vmid vmid sky130_fd_pr__pfet_01v8     w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.90  $ 4x nfet for its higher Vth and lower mobility
xp1n  in1n in1p vmid vmid sky130_fd_pr__pfet_01v8     w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.90  $ matches xp1p

* stage 1 hold, bottom plate on vss
xcmid vmid vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6   $ 10.9 pF, 6 mV ripple at 335 uA

* ---------------------------------------------------------------- stage 2, vmid to vrect

* The stage 2 nfets sit in an isolated p-well over deep n-well, tied to
* vmid. On the substrate their drains would swing above the rail against a
* body at vss, past 1.95 V at +6 dBm. The back bias they shed is worth only
* about 0.1 point of PCE.

xc2p  in2p rfp  sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ as xc1p
xc2n  in2n rfn  sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ matches xc2p

xn2p  in2p in2n vmid vmid  sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.31 pd=7.16 ps=10.74   $ as xn1p, body on vmid
xn2n  in2n in2p vmid vmid  sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.31 pd=7.16 ps=10.74   $ matches xn2p
xp2p  in2p in2n vrect vrect sky130_fd_pr__pfet_01v8    w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.90  $ as xp1p
xp2n  in2n in2p vrect vrect sky130_fd_pr__pfet_01v8    w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.90  $ matches xp2p

* ---------------------------------------------------------------- storage

xcst  vrect vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55   $ 100 pF, bottom plate on vss

.ends rect
