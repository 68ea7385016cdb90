* iq: quiescent current of the front end at the rail, no RF, no load
* ==============================================================================
* iq.spice    Quiescent current of bias, limiter, LDO and POR
* ==============================================================================

.include ../cells/leprect.spice
.include match.spice
.include rf_source.spice

.param vref=0.6

* antenna present, no RF
venv env  0 0
xsrc sp   sn env 0 rf_source prf_dbm=0
xmatch sp sn rfp rfn match

* rail and reference
vrail vrect 0 {vdd}
vrefs vrefs 0 {vref}
rref  vrefs vref 10k

xdut rfp rfn vref vrect vout por_n 0 leprect

* por_n drives the load switch of the always-on domain, which is open here
cpor por_n 0 20f

.control
save vrect vout por_n i(vrail)
tran 10n 40u
meas tran iq_a avg i(vrail) from=30u to=40u
meas tran vout_v avg v(vout) from=30u to=40u
let iq_ua = -iq_a*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
