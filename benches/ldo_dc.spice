* ldo_dc: regulator headroom, balance point and leakage over the rail
* ==============================================================================
* ldo_dc.spice    Regulator DC sweep of the rail at 0 and 100 uA
* ==============================================================================

.include ../cells/bias.spice
.include ../cells/ldo.spice

.param vref=0.6

vrail vrect 0 {vdd}

* reference through its source resistance
vrefs vrefs 0 {vref}
rref  vrefs vref 10k

xbias vrect ibl ibo ibp 0 bias
xldo  vrect vref ibo fb fb vout 0 ldo

* limiter and power-on reset clients of the bias, their own diodes
xmlim ibl ibl 0 0 sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08
xmpor ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08

* always-on domain, 100 uA at 1.2 V, so it draws less in dropout
rload vout 0 12k

.control
* The sweeps rise from 1.0 V. Falling from 1.96 V, the 0 uA sweep at typical
* jumped to a false solution with vout above the rail and oa at -0.89 V.
save vrect vout xldo.oa xldo.mir xldo.bal xldo.pg @m.xldo.xmp.msky130_fd_pr__pfet_01v8[id]

* ---------------------------------------------------------------- 100 uA
dc vrail 1.0 1.96 0.01
let ipass_ua = 1e6*@m.xldo.xmp.msky130_fd_pr__pfet_01v8[id]
foreach rail 1.95 1.8 1.6 1.45 1.3 1.2
  meas dc oa find v(xldo.oa) at=$rail
  meas dc bal find v(xldo.bal) at=$rail
  meas dc mir find v(xldo.mir) at=$rail
  meas dc pg find v(xldo.pg) at=$rail
  meas dc vo find v(vout) at=$rail
  echo "rail $rail V, 100 uA: oa $&oa  bal $&bal  mir $&mir  pg $&pg  vout $&vo"
end
meas dc vout_100ua_v find v(vout) at=1.45
meas dc vout_100ua_top_v find v(vout) at=1.95
meas dc oa_100ua_v find v(xldo.oa) at=1.45
meas dc bal_100ua_v find v(xldo.bal) at=1.45
meas dc vmin_rail_v when v(vout)=1.152 rise=last

* ---------------------------------------------------------------- 0 uA
alter rload 1e12
dc vrail 1.0 1.96 0.01
let ipass_ua = 1e6*@m.xldo.xmp.msky130_fd_pr__pfet_01v8[id]
foreach rail 1.95 1.8 1.6 1.45 1.3 1.2
  meas dc oa find v(xldo.oa) at=$rail
  meas dc bal find v(xldo.bal) at=$rail
  meas dc mir find v(xldo.mir) at=$rail
  meas dc pg find v(xldo.pg) at=$rail
  meas dc vo find v(vout) at=$rail
  echo "rail $rail V, 0 uA: oa $&oa  bal $&bal  mir $&mir  pg $&pg  vout $&vo"
end
meas dc vout_0ua_v find v(vout) at=1.45
meas dc vout_0ua_top_v find v(vout) at=1.95
meas dc ipass_0ua_top_ua find ipass_ua at=1.95
let vsg = v(vrect) - v(xldo.pg)
meas dc vsg_0ua_top_v find vsg at=1.95
.endc
.end
