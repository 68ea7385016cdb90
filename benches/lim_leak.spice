* lim_leak: shunt leakage and idle currents with the rail held below the clamp
* ==============================================================================
* lim_leak.spice    Limiter leakage at a held 1.45 V rail
* ==============================================================================

.include ../cells/core.spice
.include ../cells/bias.spice
.include match.spice

.param vref=0.6
.param vhold=1.45
.csparam vhold={vhold}

* ---------------------------------------------------------------- antenna side, no RF

xmatch sp sn rfp rfn match
rsp sp 0 50
rsn sn 0 50

* ---------------------------------------------------------------- rail and reference

* The core and the bias each take the held rail through their own source, so
* their idle currents read apart.
vcore vrect  0 {vhold}
vbias vrectb 0 {vhold}
vrefs vrefs  0 {vref}
rref  vrefs vref 10k

xcore rfp rfn vrect vref iblc 0 core
xbias vrectb ibl ibo ibp 0 bias
vibl  ibl iblc 0

* Inner devices of the core are renumbered on extraction, so a copy of the
* shunt in the bench sees the labelled shunt gate and the held rail, and its
* drain current is read.
bgcopy gcopy 0 v = v(xcore.xlim.g)
xshunt vrect gcopy 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* bias clients, each a mirror input
xloado ibo ibo 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadp ibp ibp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save i(vcore) i(vbias) v(xcore.xlim.g) v(xcore.xlim.tap)
save @m.xshunt.msky130_fd_pr__nfet_01v8[id] i(vibl)
save @m.xloado.msky130_fd_pr__nfet_01v8_lvt[id] @m.xloadp.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10n 20u
meas tran ishunt_a avg @m.xshunt.msky130_fd_pr__nfet_01v8[id] from=15u to=20u
meas tran gate_v   avg v(xcore.xlim.g) from=15u to=20u
meas tran tap_v    avg v(xcore.xlim.tap) from=15u to=20u
meas tran icore_a  avg i(vcore) from=15u to=20u
meas tran ibias_a  avg i(vbias) from=15u to=20u
meas tran ibl_a    avg i(vibl) from=15u to=20u
meas tran ibo_a    avg @m.xloado.msky130_fd_pr__nfet_01v8_lvt[id] from=15u to=20u
meas tran ibp_a    avg @m.xloadp.msky130_fd_pr__nfet_01v8_lvt[id] from=15u to=20u

* The limiter's share counts its own mirror branch, the current it takes
* from the bias; the bias keeps only its two reference branches.
let ishunt_ua   = ishunt_a*1e6
let gate_mv     = gate_v*1e3
let divider_ratio = vhold/tap_v
let iq_core_ua  = (ibl_a - icore_a)*1e6
let iq_bias_ua  = (-ibias_a - ibl_a - ibo_a - ibp_a)*1e6
let iref_ua     = ibl_a*1e6
print ishunt_ua gate_mv divider_ratio iq_core_ua iq_bias_ua iref_ua
.endc

.end
