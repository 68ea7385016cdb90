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

* While the loop is off, the pull-up holds sy high and xmkick draws the mirror
* gate down. Once the loop runs, xmsense sinks up to twice the reference and
* holds sy within a few mV of vss. Losing the reference thus re-arms the kick
* whatever sy held before. xcsy lifts sy with a rising rail, which kicks a
* fast return before the long pull-up has charged sy.
xmkick  pb  sy  vss vss     sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2  ad=0.12  as=0.12  pd=1.42 ps=1.42  $ 1.8 to 3 uA at its peak, no more than the former injector
xmsense sy  nb  vss vss     sky130_fd_pr__nfet_01v8_lvt w=20   l=2  ad=5.8   as=5.8   pd=40.6 ps=40.6  $ 2x copy, 2.8 times the pull-up at 1.95 V, ff
xmup1   up1 vss vrect vrect sky130_fd_pr__pfet_01v8_hvt w=0.5  l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 3 x 20 um, about 55 nA at 1.45 V, tt
xmup2   up2 vss up1   vrect sky130_fd_pr__pfet_01v8_hvt w=0.5  l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ pull-up segment
xmup3   sy  vss up2   vrect sky130_fd_pr__pfet_01v8_hvt w=0.5  l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ pull-up segment
xcsy    sy  vrect sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                    $ 50 fF, about twice the load of sy with the loop off

* The pull-up is 0.5 um wide because at 0.42 um the ss model of this bin has
* a negative pclm, which ngspice's model check rejects.

* ---------------------------------------------------------------- wiring

cwpb  pb  vss 8f  $ wire estimate, removed when drawn
cwnb  nb  vss 4f  $ wire estimate, removed when drawn
cwsy  sy  vss 2f  $ wire estimate, removed when drawn
cwibl ibl vss 10f $ wire estimate, removed when drawn
cwibo ibo vss 10f $ wire estimate, removed when drawn
cwibp ibp vss 10f $ wire estimate, removed when drawn
.ends bias
