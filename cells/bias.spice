* ==============================================================================
* bias.spice    Beta-multiplier bias with start-up, three outputs
* ==============================================================================

* The reference current is the drain current of xmref, so a bench that holds
* the whole circuit saves @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8_lvt[id].
* Each output sources the reference from vrect into a client's own diode.

.subckt bias vrect ibl ibo ibp vss

* ---------------------------------------------------------------- reference pair, ratio 4

xmref nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ weak inversion at 250 nA, W/L 5
xm2a  pb nb rs  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ unit of the 4x device
xm2b  pb nb rs  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ unit of the 4x device
xm2c  pb nb rs  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ unit of the 4x device
xm2d  pb nb rs  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ unit of the 4x device

* degeneration, 4 x 44 um of 0.35 um res_high_po
xr1 rs r1  vss sky130_fd_pr__res_high_po w=0.35 l=44  $ 178 kohm in all sets 250 nA at 27 C
xr2 r1 r2  vss sky130_fd_pr__res_high_po w=0.35 l=44  $ series segment
xr3 r2 r3  vss sky130_fd_pr__res_high_po w=0.35 l=44  $ series segment
xr4 r3 vss vss sky130_fd_pr__res_high_po w=0.35 l=44  $ series segment

* ---------------------------------------------------------------- PMOS mirror and outputs

xpa nb  pb vrect vrect sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ W/L 16, Vsg under 1 V at ss, -20 C, small gates
xpb pb  pb vrect vrect sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ mirror diode
xpl ibl pb vrect vrect sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ limiter output, 1:1
xpo ibo pb vrect vrect sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ regulator output, 1:1
xpp ibp pb vrect vrect sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ power-on reset output, 1:1

* ---------------------------------------------------------------- start-up

* While the loop carries no current, the leakage of xmleak outweighs the
* 1/8 copy in xmsense, so sx sits low and xmkick feeds the reference diode.
* Once the loop runs, xmsense lifts sx to the rail and xmkick is cut off.
xmkick  nb sx  vrect vrect sky130_fd_pr__pfet_01v8     w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ injector, 0.3 to 3 uA over corners
xmsense sx pb  vrect vrect sky130_fd_pr__pfet_01v8     w=2    l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1/8 copy, about 30 nA when running
xmleak  sx vss vss   vss   sky130_fd_pr__nfet_01v8_lvt w=20   l=2 ad=5.8  as=5.8  pd=40.6 ps=40.6   $ off, 4x the leakage that xmsense copies
xcsx    sx vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                  $ 50 fF holds sx low while the rail ramps

* ---------------------------------------------------------------- wiring

cwpb  pb  vss 8f  $ wire estimate, removed when drawn
cwnb  nb  vss 4f  $ wire estimate, removed when drawn
cwibl ibl vss 10f $ wire estimate, removed when drawn
cwibo ibo vss 10f $ wire estimate, removed when drawn
cwibp ibp vss 10f $ wire estimate, removed when drawn
.ends bias
