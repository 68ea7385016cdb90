* bias_start: beta-multiplier bias started by a rail ramp from 0 V
* ==============================================================================
* bias_start.spice    Bias start-up on a 1 us rail ramp
* ==============================================================================

.include ../cells/bias.spice

.param vdd=1.45
.csparam vdd={vdd}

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
save v(vrect) v(xdut.sx) @m.xdut.xmref.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdl.msky130_fd_pr__nfet_01v8_lvt[id]

* ramp from a discharged rail
tran 2n 12u
meas tran iref find @m.xdut.xmref.msky130_fd_pr__nfet_01v8_lvt[id] at=12u
meas tran iout find @m.xdl.msky130_fd_pr__nfet_01v8_lvt[id] at=12u
meas tran vsx  find v(xdut.sx) at=12u
let iref_ua = iref*1e6
let iout_ua = iout*1e6
print iref_ua iout_ua vsx

* operating point from a zero guess, rail held at vdd
reset
alter @vsup[pwl] = [ 0 $&vdd 1u $&vdd ]
op
let iref_op_ua = @m.xdut.xmref.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
print iref_op_ua
.endc

.end
