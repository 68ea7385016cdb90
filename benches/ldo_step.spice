* ldo_step: regulator output for a 10 to 100 uA load step on the Norton rail
* ==============================================================================
* ldo_step.spice    Undershoot of the regulator on a load step
* ==============================================================================

.include ../cells/core.spice
.include ../cells/bias.spice
.include ../cells/ldo.spice
.include rail_source.spice

.param vref=0.6

* rail: rectifier output resistance at 0 dBm, storage and limiter in the core
xsrc vrect 0 rail_source idraw={idraw}

* calibration hold: closed for the first operating point only
.param idraw=108u
vcal ncal 0 {vdd}
rcal ncal vrect 1e12

* antenna present, no RF
rantp rfp 0 50
rantn rfn 0 50

* reference through its source resistance
vrefs vrefs 0 {vref}
rref  vrefs vref 10k

xcore rfp rfn vrect vref ibl 0 core
xbias vrect ibl ibo ibp 0 bias
xldo  vrect vref ibo fb fb vout 0 ldo

* power-on reset client of the bias, its own diode
xmpor ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08

* always-on domain, 10 uA stepping to 100 uA at 30 us with 100 ns edges
iload vout 0 pwl(0 10u 30u 10u 30.1u 100u)

.ic v(vrect)={vdd} v(vout)=1.2

.control
save vrect vout vcal#branch
let idraw_now = 108u
* Norton calibration: hold the rail at vdd, read the draw, open the hold
alter rcal r=1e-3
op
let draw = idraw_now - i(vcal)
let idraw_new = draw + 100u - 10u
alterparam idraw = $&idraw_new
reset
alter rcal r=1e12
tran 10n 60u
meas tran vout_10 avg v(vout) from=25u to=30u
meas tran vout_min min v(vout) from=30u to=60u
meas tran vout_100 avg v(vout) from=55u to=60u
meas tran vrail_v avg v(vrect) from=55u to=60u
let undershoot_mv = 1000*(vout_10 - vout_min)
echo "undershoot_mv = $&undershoot_mv"
echo "vout_10ua_v = $&vout_10"
.endc
.end
