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

* every transistor terminal of rect and lim, as the extracted core names
* them below the schematic top; leprect.stress maps the devices onto them.
* The divider's inner nodes join only resistors, which LVS merges, so they
* carry no name and are not saved.
save rfp rfn vrect vref xdut.ibl
save xdut.xcore.xrect_in1p xdut.xcore.xrect_in1n xdut.xcore.xrect_in2p xdut.xcore.xrect_in2n
save xdut.xcore.xrect_vmid
save xdut.xcore.xlim_tap xdut.xcore.xlim_tail
save xdut.xcore.xlim_o1 xdut.xcore.xlim_md xdut.xcore.xlim_g
run

wrdata stress.txt v(rfp) v(rfn) v(vrect) v(vref) v(xdut.ibl)
+ v(xdut.xcore.xrect_in1p) v(xdut.xcore.xrect_in1n) v(xdut.xcore.xrect_in2p) v(xdut.xcore.xrect_in2n)
+ v(xdut.xcore.xrect_vmid)
+ v(xdut.xcore.xlim_tap) v(xdut.xcore.xlim_tail)
+ v(xdut.xcore.xlim_o1) v(xdut.xcore.xlim_md) v(xdut.xcore.xlim_g)
.endc
.end
