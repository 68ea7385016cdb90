* bias_start: beta-multiplier bias started by a rail ramp and after a brown-out
* ==============================================================================
* bias_start.spice    Bias start-up on a ramp and after a brown-out
* ==============================================================================

.include ../cells/bias.spice

.param vdd=1.45
.csparam vdd={vdd}

* ---------------------------------------------------------------- brown-out event

* The rail falls on quiescent current alone, rests near the bottom and
* comes back with the RF. The reference is read 1 us into the return, and the
* run goes on 0.2 us past the read because a find at the last point fails.
.param vhigh = 1.6
.param vlow  = 0.5
.param fall  = 0.09e6
.param rise  = 3e6
.param hold  = 10u
.param tlow  = {(vhigh-vlow)/fall}
.param tback = {tlow+hold}
.param tup   = {tback+(vhigh-vlow)/rise}
.param tread = {tback+1u}
.param tstop = {tread+0.2u}
.csparam vhigh = {vhigh}
.csparam vlow  = {vlow}
.csparam tlow  = {tlow}
.csparam tback = {tback}
.csparam tup   = {tup}
.csparam tread = {tread}
.csparam tstop = {tstop}

* ---------------------------------------------------------------- rail ramp

vsup sup  0     pwl(0 0 1u {vdd})
rsup sup  vrect 100
crail vrect 0   1p

xdut vrect ibl ibo ibp 0 bias

* ---------------------------------------------------------------- client diodes

xdl ibl ibl 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdo ibo ibo 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp ibp ibp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(vrect) v(xdut.sy) @m.xdut.xmref.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdl.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmup1.msky130_fd_pr__pfet_01v8_hvt[id]

* ramp from a discharged rail
tran 2n 12u
meas tran iref find @m.xdut.xmref.msky130_fd_pr__nfet_01v8_lvt[id] at=12u
meas tran iout find @m.xdl.msky130_fd_pr__nfet_01v8_lvt[id] at=12u
meas tran vsy  find v(xdut.sy) at=12u
meas tran ipu  find @m.xdut.xmup1.msky130_fd_pr__pfet_01v8_hvt[id] at=12u
let iref_ramp_ua = iref*1e6
let iout_ua = iout*1e6
let ipu_ua = abs(ipu)*1e6
print iref_ramp_ua iout_ua vsy ipu_ua
set ramp_ua = $&iref_ramp_ua

* operating point from a zero guess, rail held at vdd
reset
alter @vsup[pwl] = [ 0 $&vdd 1u $&vdd ]
op
let iref_op_ua = @m.xdut.xmref.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let vsy_op = v(xdut.sy)
let vup1_op = v(xdut.up1)
let vup2_op = v(xdut.up2)
print iref_op_ua vsy_op vup1_op vup2_op

* brown-out from a running bias at vhigh; reset drops the save list
reset
save v(vrect) v(xdut.sy) @m.xdut.xmref.msky130_fd_pr__nfet_01v8_lvt[id]
alter @vsup[pwl] = [ 0 $&vhigh $&tlow $&vlow $&tback $&vlow $&tup $&vhigh ]
tran 5n $&tstop
meas tran ihigh find @m.xdut.xmref.msky130_fd_pr__nfet_01v8_lvt[id] at=0
meas tran ilow  find @m.xdut.xmref.msky130_fd_pr__nfet_01v8_lvt[id] at=$&tback
meas tran iback find @m.xdut.xmref.msky130_fd_pr__nfet_01v8_lvt[id] at=$&tread
meas tran vsy_low find v(xdut.sy) at=$&tback
let iref_high_ua = ihigh*1e6
let iref_low_ua = ilow*1e6
let iref_return_ua = iback*1e6
print iref_high_ua iref_low_ua iref_return_ua vsy_low

* both events under the row's name, the lower one
let iref_ua = iref_return_ua
if $ramp_ua < iref_return_ua
  let iref_ua = $ramp_ua
end
print iref_ua
.endc

.end
