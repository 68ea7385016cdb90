* ldo_loop: regulator loop gain through its reference input, DC load iload
* ==============================================================================
* ldo_loop.spice    Loop gain and phase margin of the regulator
* ==============================================================================

.include ../cells/core.spice
.include ../cells/bias.spice
.include ../cells/ldo.spice
.include rail_source.spice

.param vref=0.6
.param iload=1e-4

* rail: rectifier output resistance at 0 dBm, storage and limiter in the core
xsrc vrect 0 rail_source idraw={idraw}

* calibration hold: closed for the first operating point only
.param idraw=108u
vcal ncal 0 {vdd}
rcal ncal vrect 1e12

* antenna present, no RF
rantp rfp 0 50
rantn rfn 0 50

* The reference enters the loop only at the OTA input, so with the stimulus
* on the regulator's own reference T = v(fb)/(v(vref_ldo) - v(fb)) exactly.
* The core has an identical source without stimulus.
vrefc vrefc 0 {vref}
rrefc vrefc vref_core 10k
vrefl vrefl 0 dc {vref} ac 1
rrefl vrefl vref_ldo 10k

xcore rfp rfn vrect vref_core ibl 0 core
xbias vrect ibl ibo ibp 0 bias
xldo  vrect vref_ldo ibo vout 0 ldo

* power-on reset client of the bias, its own diode
xmpor ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08

* always-on domain as a DC load
iload vout 0 {iload}

* The poly resistors can give a false operating point with the rail and
* vout below ground, so the solver starts from the working levels.
.nodeset v(vrect)={vdd} v(vout)=1.2

.control
save vrect vout vref_ldo xldo.fb xldo.oa xldo.pg vcal#branch

* Norton calibration: hold the rail at vdd, read the draw, open the hold
let idraw_now = 108u
alter rcal r=1e-3
op
let draw = idraw_now - i(vcal)
let idraw_new = draw + 100u - @iload[dc]
alterparam idraw = $&idraw_new
reset
alter rcal r=1e12
op
print v(vrect) v(vout) v(xldo.oa) v(xldo.pg)
ac dec 40 10 1e9

let t = v(xldo.fb)/(v(vref_ldo) - v(xldo.fb))
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac fc_hz when t_db=0 fall=1
meas ac t_deg_fc find t_deg at=fc_hz
let pm_deg = 180 + t_deg_fc
echo "pm_deg = $&pm_deg"

* phase of each stage at crossover, relative to its low-frequency value
let ota = v(xldo.oa)/(v(xldo.fb) - v(vref_ldo))
let fol = v(xldo.pg)/v(xldo.oa)
let out = -v(vout)/v(xldo.pg)
let tap = v(xldo.fb)/v(vout)
let ota_deg = 180/pi*cph(ota)
let fol_deg = 180/pi*cph(fol)
let out_deg = 180/pi*cph(out)
let tap_deg = 180/pi*cph(tap)
meas ac ph_ota_deg find ota_deg at=fc_hz
meas ac ph_fol_deg find fol_deg at=fc_hz
meas ac ph_out_deg find out_deg at=fc_hz
meas ac ph_tap_deg find tap_deg at=fc_hz

* dominant pole, where the output stage reaches -45 degrees
meas ac p_out_hz when out_deg=-45 fall=1

* OTA and follower at ten times crossover
let f10 = 10*fc_hz
meas ac ph10_ota_deg find ota_deg at=$&f10
meas ac ph10_fol_deg find fol_deg at=$&f10
.endc
.end
