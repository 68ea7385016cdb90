* pce_core: L-match and core alone, 0 dBm, rail held at 1.45 V
* ==============================================================================
* pce_core.spice    Efficiency of the match and the drawn core
* ==============================================================================

.include ../cells/core.spice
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

* The limiter's bias stands in for the bias cell and is drawn from the
* rail, as the bias cell would draw it.
ibl vrect ibl 250n

* held rail, the same level at every corner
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
