* iq: quiescent current of the front end at the rail, no RF, no load
* ==============================================================================
* iq.spice    Quiescent current of bias, limiter, LDO and POR
* ==============================================================================

.include ../cells/leprect.spice

.param vref=0.6

* With no RF the antenna is a DC path to ground through the match's series
* inductors. Leaving out the inductors avoids a lossless ring at 1.4 GHz
* that holds the time step to picoseconds for no change in current.
rantp rfp 0 60
rantn rfn 0 60

* rail and reference
vrail vrect 0 {vdd}
vrefs vrefs 0 {vref}
rref  vrefs vref 10k

xdut rfp rfn vref vrect vout por_n 0 leprect

* por_n drives the load switch of the always-on domain, which is open here
cpor por_n 0 20f

.control
save vrect vout por_n i(vrail)
tran 10n 10u
meas tran iq_a avg i(vrail) from=8u to=10u
meas tran vout_v avg v(vout) from=8u to=10u
let iq_ua = -iq_a*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
