* ==============================================================================
* chain.spice   Start-up proxy: the chain from its preset on a Norton rail source
* ==============================================================================

* A design aid for the regulator's start-up attempts, not a sign-off bench.
* The RF source, match and rectifier are replaced by a Norton source that
* gives about 337 uA at 1.45 V (rs from the rail_source bench), charging the
* 100 pF rail; the limiter, bias, regulator and POR are the schematics in
* cells/. A run takes about 12 CPU-seconds at 1 ns steps, against about 800
* for cold_start, and gave figures within a few mV of cold_start and chain
* for the cells as committed (doc/attempts/ldo_startup_2.md).

.param i0=450u rs=13.3k tstop=1.5u
.csparam tstop={tstop}
.include ../../../cells/lim.spice
.include ../../../cells/bias.spice
.include ../../../cells/ldo.spice
.include ../../../cells/por.spice

ienv 0 vrect pwl(0 0 20n 0 30n {i0})
rn   vrect 0 {rs}
cst  vrect 0 100p
vrefs vrefs 0 0.6
rref  vrefs vref 10k

xlim  vrect vref ibl 0 lim
xbias vrect ibl ibo ibp 0 bias
xldo  vrect vref ibo vout 0 ldo
xpor  vrect vref ibp vout por_n 0 por

* always-on domain behind por_n, as in cold_start
rload vout nload 11k
xswitch nload por_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdomain por_n 0 50f

* preset as in chain: rail at 1.38 V, vout at 1.2 V, POR in reset
.ic v(vrect)=1.38 v(vout)=1.2 v(por_n)=0 v(xpor.okn)=1.38 v(xpor.hold)=1.2
.nodeset v(xldo.fb)=0.6
.control
tran 1n $&tstop 0 2n
meas tran vout_release_v find v(vout) when v(por_n)=0.6 rise=1
meas tran t_release find time when v(por_n)=0.6 rise=1
meas tran vout_max_v max v(vout)
meas tran vrail_max_v max v(vrect)
meas tran vout_min_after_v min v(vout) from=$&t_release to=$&tstop
meas tran vout_end_v find v(vout) at=$&tstop
.endc
.end
