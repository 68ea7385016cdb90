* ==============================================================================
* rf_source.spice    Differential 100 ohm antenna source with envelope
* ==============================================================================

* The envelope node env runs from 0 to 1 V and scales the open-circuit
* amplitude, so a bench shapes the rise, a pause or a return with one PWL
* source. Available power into a matched load is prf_dbm.

.subckt rf_source sp sn env vss prf_dbm=0 freq=2.4e9
.param pavail = {1e-3*pwr(10, prf_dbm/10)}
.param vpeak  = {sqrt(8*100*pavail)}

* open-circuit halves
bemfp ep vss v = {0.5*vpeak}*v(env)*sin(6.283185307179586*freq*time)
bemfn en vss v = {-0.5*vpeak}*v(env)*sin(6.283185307179586*freq*time)

* dipole resistance, 100 ohm differential
rsp ep sp 50
rsn en sn 50
.ends rf_source
