* clamp: highest rail at +6 dBm, no load, from a discharged rail and after a pause
* ==============================================================================
* clamp.spice    Rail clamp at +6 dBm on start and on RF return
* ==============================================================================

.include ../cells/leprect.spice
.include match.spice
.include rf_source.spice

.param prf_dbm=6
.param vref=0.6
.param trise=10n
.param tstop1=0.6u
.param vpre=1.55
.param trel=50n
.param treturn=150n
.param tstop2=0.55u

* ---------------------------------------------------------------- antenna

* Event 1 turns the RF on at 10 ns. The control block rewrites the envelope
* for event 2, where the RF returns at treturn.
venv env 0 pwl(0 0 10n 0 {10n+trise} 1)
xsrc sp sn env 0 rf_source prf_dbm={prf_dbm}
xmatch sp sn rfp rfn match

* reference through its source resistance
vrefs vrefs 0 {vref}
rref  vrefs vref 10k

xdut rfp rfn vref vrect vout por_n 0 leprect

* por_n drives the load switch of the always-on domain, which stays open
cpor por_n 0 20f

* ---------------------------------------------------------------- preset for event 2

* A 2 us pause ends with vout charged, the driver idle and the rail just
* below the clamp. Event 2 starts from that state: the rail and vout are held
* there through bench switches that open at trel, and the RF returns after a
* further 100 ns of pause. The 5 V switches take a 3.3 V gate and stay off
* during event 1.
vgate pgate 0 pwl(0 0 1 0)
vpres vps 0 {vpre}
rpres vps  npr 1k
xswr  npr  pgate vrect 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
vpout vpo 0 1.2
rpout vpo  npo 1k
xswo  npo  pgate vout  0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

.csparam tstop1={tstop1}
.csparam tstop2={tstop2}
.csparam trel={trel}
.csparam treturn={treturn}
.csparam trise={trise}

.control
save vrect vout xdut.xcore.xlim_g

* event 1: discharged rail and output
* 25 ps steps, 17 a cycle as in the chain; against 20 ps the highest rail
* moved by 0.5 mV at slow
tran 25p $&tstop1 0 25p
meas tran vrail_max1_v max v(vrect)
meas tran vrail_end1_v find v(vrect) at=$&tstop1
set vmax1 = "$&vrail_max1_v"

* event 2: preset, release, pause, RF return
reset
let tg1 = trel
let tg2 = trel + 2n
let tr1 = treturn
let tr2 = treturn + trise
alter @vgate[pwl] = [ 0 3.3 $&tg1 3.3 $&tg2 0 ]
alter @venv[pwl] = [ 0 0 $&tr1 0 $&tr2 1 ]
tran 25p $&tstop2 0 25p
meas tran vrail_ret_v find v(vrect) at=$&treturn
meas tran vout_ret_v find v(vout) at=$&treturn
meas tran vrail_max2_v max v(vrect) from=$&trel to=$&tstop2
meas tran vrail_end2_v find v(vrect) at=$&tstop2

* highest rail over both events
compose both values $vmax1 $&vrail_max2_v
let vrail_max_v = vecmax(both)
print vrail_max_v
.endc

.end
