* chain: whole front end from RF on, rail precharged, 100 uA load released by por_n
* ==============================================================================
* chain.spice    Start-up and regulation of the whole front end
* ==============================================================================

.include ../cells/leprect.spice
.include match.spice
.include rf_source.spice

.param prf_dbm=0
.param vref=0.6
.param ton=20n
.param trise=10n
.param tstop=1.1u

* antenna, RF on at ton with a real rise
venv env 0 pwl(0 0 {ton} 0 {ton+trise} 1)
xsrc sp sn env 0 rf_source prf_dbm={prf_dbm}
xmatch sp sn rfp rfn match

* reference through its source resistance
vrefs vrefs 0 {vref}
rref  vrefs vref 10k

xdut rfp rfn vref vrect vout por_n 0 leprect

* always-on domain, switched in by por_n; 11 kohm draws at least 100 uA
* with vout anywhere in its window
.param rload=11k
rload vout nload {rload}
.csparam rload={rload}
xswitch nload por_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdomain por_n 0 50f

* start state: rail precharged, output preset, POR in reset, bias conducting
.ic v(vrect)=1.38 v(vout)=1.2 v(por_n)=0
+ v(xdut.xpor.okn)=1.38 v(xdut.xpor.hold)=1.2

* 25 ps steps, 17 a cycle at 2.4 GHz; the run ends 0.3 us after the latest
* release seen over the corners and the slow mismatch samples
.tran 25p {tstop} 0 25p

.control
set wr_singlescale
set wr_vecnames
save vrect vout por_n nload env @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8_lvt[id]
run

* figures come from leprect.chain, which reads this table
let iload = (v(vout) - v(nload))/rload
let ibias = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata chain.txt v(vout) v(por_n) iload v(env) ibias v(vrect)
.endc
.end
