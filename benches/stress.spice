* stress: terminal voltages of the core's devices in a +6 dBm start from 0 V
* ==============================================================================
* stress.spice    Device voltages of rect and lim at +6 dBm
* ==============================================================================

.include ../cells/leprect.spice
.include match.spice
.include rf_source.spice

.param prf_dbm=6
.param vref=0.6
.param trise=10n
.param tstop=0.6u

* antenna, RF on at 10 ns with a real rise, as in event 1 of the clamp bench
venv env 0 pwl(0 0 10n 0 {10n+trise} 1)
xsrc sp sn env 0 rf_source prf_dbm={prf_dbm}
xmatch sp sn rfp rfn match

* reference through its source resistance
vrefs vrefs 0 {vref}
rref  vrefs vref 10k

xdut rfp rfn vref vrect vout por_n 0 leprect

* por_n drives the load switch of the always-on domain, which stays open
cpor por_n 0 20f

.tran 20p {tstop} 0 20p

.control
set wr_singlescale
set wr_vecnames

* every net of rect and lim; leprect.stress maps the devices onto them
save rfp rfn vrect vref xdut.ibl
save xdut.xcore.xrect.in1p xdut.xcore.xrect.in1n xdut.xcore.xrect.in2p xdut.xcore.xrect.in2n
save xdut.xcore.xrect.vmid
save xdut.xcore.xlim.u1 xdut.xcore.xlim.u2 xdut.xcore.xlim.u3 xdut.xcore.xlim.u4
save xdut.xcore.xlim.tap xdut.xcore.xlim.d1 xdut.xcore.xlim.d2 xdut.xcore.xlim.tail
save xdut.xcore.xlim.o1 xdut.xcore.xlim.md xdut.xcore.xlim.oc xdut.xcore.xlim.g
run

wrdata stress.txt v(rfp) v(rfn) v(vrect) v(vref) v(xdut.ibl)
+ v(xdut.xcore.xrect.in1p) v(xdut.xcore.xrect.in1n) v(xdut.xcore.xrect.in2p) v(xdut.xcore.xrect.in2n)
+ v(xdut.xcore.xrect.vmid)
+ v(xdut.xcore.xlim.u1) v(xdut.xcore.xlim.u2) v(xdut.xcore.xlim.u3) v(xdut.xcore.xlim.u4)
+ v(xdut.xcore.xlim.tap) v(xdut.xcore.xlim.d1) v(xdut.xcore.xlim.d2) v(xdut.xcore.xlim.tail)
+ v(xdut.xcore.xlim.o1) v(xdut.xcore.xlim.md) v(xdut.xcore.xlim.oc) v(xdut.xcore.xlim.g)
.endc
.end
