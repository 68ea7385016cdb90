* pce: L-match and core with bias, 0 dBm, rail held at 1.45 V
* ==============================================================================
* pce.spice    Rectifier efficiency into a held rail
* ==============================================================================

.include ../cells/leprect.spice
.include match.spice
.include rf_source.spice

.param prf_dbm=0
.param freq=2.4e9
.param vref=0.6
.param vhold=1.45
.param trise=1n
.param tsettle=20n
.param ncycles=48

* antenna with a real rise, and the match
venv env 0 pwl(0 0 {trise} 1)
xsrc sp sn env 0 rf_source prf_dbm={prf_dbm} freq={freq}
xmatch sp sn rfp rfn match

* reference through its source resistance
vrefs vrefs 0 {vref}
rref  vrefs vref 10k

xcore rfp rfn vrect vref ibl 0 core
xbias vrect ibl ibo ibp 0 bias

* bias clients, each a mirror input
xloado ibo ibo 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadp ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The rail is held at one level at every corner, so the figure is the
* rectifier's at the specification's 1.45 V whatever the corner's vdd.
vhold vrect 0 {vhold}

* Each coupling capacitor starts at its stage's mid-level, so only the RF
* build-up is left to settle.
.ic v(xcore.xrect.vmid)={vhold/2}
+ v(xcore.xrect.in1p)={vhold/4}   v(xcore.xrect.in1n)={vhold/4}
+ v(xcore.xrect.in2p)={3*vhold/4} v(xcore.xrect.in2n)={3*vhold/4}

.tran 1p {tsettle+ncycles/freq} 0 1p

.control
set wr_singlescale
set wr_vecnames
save vrect vhold#branch
run

* figures come from leprect.pce, which reads this table
let irail = i(vhold)
wrdata pce.txt v(vrect) irail
.endc
.end
