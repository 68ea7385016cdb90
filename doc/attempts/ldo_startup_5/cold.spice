* Start-up proxy of attempt 5, a design aid and not a sign-off bench
.param i0=450u rs=13.3k tstop=7u
.csparam tstop={tstop}
.include ../../../cells/lim.spice
.include ../../../cells/bias.spice
.include ldo.spice
.include por.spice
ienv 0 vrect pwl(0 0 10n 0 20n {i0})
rn   vrect 0 {rs}
cst  vrect 0 100p
vrefs vrefs 0 0.6
rref  vrefs vref 10k
xlim  vrect vref ibl 0 lim
xbias vrect ibl ibo ibp 0 bias
xldo  vrect vref ibo rail_low vout ramp_done 0 ldo
xpor  vrect vref ibp vout ramp_done rail_low por_n 0 por
cdone ramp_done 0 5f
rload vout nload 11k
xswitch nload por_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdomain por_n 0 50f
.control
save all
tran 1n $&tstop 0 2n
meas tran t_bias find time when @m.xbias.xmref.msky130_fd_pr__nfet_01v8_lvt[id]=1e-7 cross=1
meas tran t_done find time when v(ramp_done)=0.7 rise=1
meas tran vout_done find v(vout) when v(ramp_done)=0.7 rise=1
meas tran vout_release_v find v(vout) when v(por_n)=0.6 rise=1
meas tran t_release find time when v(por_n)=0.6 rise=1
meas tran vout_max_v max v(vout)
meas tran vrail_max_v max v(vrect)
meas tran vout_min_after_v min v(vout) from=$&t_release to=$&tstop
meas tran vout_end_v find v(vout) at=$&tstop
set wr_singlescale
set wr_vecnames
wrdata cold.txt v(vout) v(vrect) v(xldo.oa) v(xldo.bal) v(xldo.pg) v(rail_low) v(ramp_done) v(por_n) v(xldo.ss) v(xldo.fb) v(xldo.pu)
.endc
.end
