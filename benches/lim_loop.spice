* lim_loop: limiter loop gain through vref, rail fed by a DC current
* ==============================================================================
* lim_loop.spice    Limiter loop phase margin at a shunt current
* ==============================================================================

.include ../cells/core.spice
.include ../cells/bias.spice
.include match.spice

.param vref=0.6
.param ishunt=1e-4

* ---------------------------------------------------------------- antenna side, no RF

xmatch sp sn rfp rfn match
rsp sp 0 50
rsn sn 0 50

* ---------------------------------------------------------------- rail feed

* The feed starts at ishunt plus an estimate of the quiescent draw and is
* trimmed in the control block until the shunt alone carries ishunt. The
* shunt current is the core's draw at its vrect pin less its idle draw,
* because the core's inner devices are renumbered on extraction.
ifeed 0 vrect dc {ishunt+8u}
vcore vrect vrect_core 0

* idle hold: closed for the first operating point only, below the clamp
vidle nidle 0 1.45
ridle nidle vrect 1e12

* Newton from a zero guess can stall with a current-fed rail, so the rail
* starts at the clamp level.
.nodeset v(vrect)=1.6

* ---------------------------------------------------------------- reference with the AC stimulus

vrefs vrefs 0 dc {vref} ac 1
rref  vrefs vref 10k

xcore rfp rfn vrect_core vref ibl 0 core
xbias vrect ibl ibo ibp 0 bias

* bias clients, each a mirror input
xloado ibo ibo 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadp ibp ibp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.csparam ishunt={ishunt}

.control
save vrect vref xcore.xlim.tap vcore#branch

* Vectors made before the first analysis live in the const plot, where
* every later analysis still sees them.
let idle = 0
let idle_ua = 0
let feed = ishunt + 8u
let trim = 0

* idle draw of the core with the rail held at 1.45 V, shunt off
alter ridle r=1e-3
op
let idle = vcore#branch
let idle_ua = idle*1e6
alter ridle r=1e12

* trim the feed so that the shunt carries ishunt
while trim < 4
  alter ifeed dc = feed
  op
  let feed = feed + ishunt - (vcore#branch - idle)
  let trim = trim + 1
end
alter ifeed dc = feed
op
let ishunt_ua = (vcore#branch - idle)*1e6
let vrail_v = v(vrect)
let divider_ratio = v(vrect)/v(xcore.xlim.tap)
print idle_ua ishunt_ua vrail_v divider_ratio

* The loop can be broken only through vref, which enters at the pair alone,
* so T = tap/(vref - tap) with the loop closed.
ac dec 40 100 1g
let loop = v(xcore.xlim.tap)/(v(vref) - v(xcore.xlim.tap))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg when loop_db=0 fall=1
meas ac gain_1k_db find loop_db at=1e3
let pm_deg = 180 + phase_deg
let fc_khz = fc_hz/1e3
print pm_deg fc_khz gain_1k_db
.endc

.end
