* ldo_loop: regulator loop gain by double injection at the OTA's fb input
* ==============================================================================
* ldo_loop.spice    Loop gain and phase margin of the regulator
* ==============================================================================

.include ../cells/core.spice
.include ../cells/bias.spice
.include ../cells/ldo.spice
.include ../cells/por.spice

.param vref=0.6
.param iload=1e-4
.param ilimit=0.3m

* Rail held at vdd, or fed ilimit and held by the limiter. For the second
* the hold moves to 1.6 V through 1 kohm and an inductor that opens its AC
* path. A free rail's operating point can land on a false root (-0.8 V at
* fast), and a rail pinned near the knee finds the limiter's amplifier at
* either rail; through 1 kohm the hold carries a few microamperes.
vhold nhold 0 {vdd}
rhold nhold nind 1e-3
lhold nind vrect 1e-12
irail 0 vrect {ilimit}

* antenna present, no RF
rantp rfp 0 50
rantn rfn 0 50

* reference through its source resistance
vrefs vrefs 0 {vref}
rref  vrefs vref 10k

xcore rfp rfn vrect vref ibl 0 core
xbias vrect ibl ibo ibp 0 bias
xldo  vrect vref ibo fb fbin vout 0 ldo

* The loop opens between the divider tap and the gate of xm1, the one
* device on fb, so every path from fb back to fb passes the injection.
vinj fbin fb dc 0 ac 1
iinj 0 fbin dc 0 ac 0

* power-on reset on the rail and vout; por_n drives the load switch's gate
xpor  vrect vref ibp vout por_n 0 por
cpor  por_n 0 20f

* always-on domain as a DC load
iload vout 0 {iload}

* The poly resistors can give a false operating point: the rail and vout
* below ground, or the POR's lower divider at kilovolts. The solver starts
* from the working levels and skips gmin stepping, which found those roots.
.nodeset v(vrect)=1.6 v(vout)=1.2
.options gminsteps=0

.control
set wr_singlescale
set wr_vecnames
save vrect vout fb fbin i(vinj) i(vhold) xldo.oa xldo.pg

* rail fed ilimit and held by the limiter
alter vhold dc=1.6
alter rhold r=1k
alter lhold = 1e6
op
print v(vrect) v(vout) v(xldo.oa) v(xldo.pg) > loop_lim_op.txt
let vrail_lim_v = v(vrect)
let ihold_lim_ua = -1e6*i(vhold)
echo "vrail_lim_v = $&vrail_lim_v"
echo "ihold_lim_ua = $&ihold_lim_ua"
ac dec 40 10 1e9
wrdata loop_lim_v.txt v(fb) v(fbin) v(xldo.oa) v(xldo.pg) v(vout)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 1e9
wrdata loop_lim_i.txt i(vinj)

* Rail held at vdd. The circuit starts afresh, because an operating point
* found after the runs above can land on a false root.
reset
save vrect vout fb fbin i(vinj) xldo.oa xldo.pg
op
print v(vrect) v(vout) v(xldo.oa) v(xldo.pg) > loop_held_op.txt
ac dec 40 10 1e9
wrdata loop_held_v.txt v(fb) v(fbin) v(xldo.oa) v(xldo.pg) v(vout)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 1e9
wrdata loop_held_i.txt i(vinj)

.endc
.end
