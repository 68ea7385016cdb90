* cold_start: whole front end from a discharged rail and output at 0 dBm
* ==============================================================================
* cold_start.spice    Cold start at 0 dBm with the load behind por_n
* ==============================================================================

.include ../cells/leprect.spice
.include match.spice
.include rf_source.spice

.param prf_dbm=0
.param vref=0.6
.param ton=10n
.param trise=10n
.param tstop=4u
.csparam tstop={tstop}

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
xswitch nload por_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdomain por_n 0 50f

* Shunt current. Inner devices of the core are renumbered on extraction, and
* with RF on the core's vrect pin carries the rectifier's current as well,
* so a copy of the shunt in the bench sees the labelled shunt gate and the
* rail, and its drain current is read. The core is extracted flat below the
* schematic top, so its inner nets are spelled xlim_g, not xlim.g.
bgcopy gcopy 0 v = v(xdut.xcore.xlim_g)
brcopy rcopy 0 v = v(vrect)
xshunt rcopy gcopy 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

.control
set wr_singlescale
set wr_vecnames
save vrect vout por_n xdut.xcore.xlim_g
save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xshunt.msky130_fd_pr__nfet_01v8[id]
tran 25p $&tstop 0 25p

let ibias = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8_lvt[id]
let ishunt = @m.xshunt.msky130_fd_pr__nfet_01v8[id]
let gate = v(xdut.xcore.xlim_g)

* rail and shunt gate along the start
meas tran vrail_0u5_v find v(vrect) at=0.5u
meas tran vrail_1u_v  find v(vrect) at=1u
meas tran vrail_2u_v  find v(vrect) at=2u
meas tran vrail_3u_v  find v(vrect) at=3u
meas tran vrail_end_v find v(vrect) at=$&tstop
meas tran gate_0u5_v  find gate at=0.5u
meas tran gate_1u_v   find gate at=1u
meas tran gate_2u_v   find gate at=2u
meas tran gate_3u_v   find gate at=3u
meas tran gate_end_v  find gate at=$&tstop
meas tran vout_end_v  find v(vout) at=$&tstop
meas tran vrail_max_v max v(vrect)
meas tran vout_max_v max v(vout)

* vout when por_n releases the load, which must be near regulation
meas tran vout_release_v find v(vout) when v(por_n)=0.6 rise=1

* rail at which the bias reference reaches 0.1 uA
meas tran vrail_bias_v find v(vrect) when ibias=1e-7 cross=1

* shunt current while the rail is below 1.5 V
let ishunt_low = ishunt*(v(vrect) lt 1.5)
let ishunt_low_ua = vecmax(ishunt_low)*1e6
let shunt_on_below_1v5 = ishunt_low_ua gt 1
print ishunt_low_ua shunt_on_below_1v5

wrdata cold_start.txt v(vrect) gate ibias v(vout) v(por_n)
.endc

.end
