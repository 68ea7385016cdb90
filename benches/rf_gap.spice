* rf_gap: whole front end at 0 dBm and 100 uA, RF lost for 5 us and back
* ==============================================================================
* rf_gap.spice    RF gap at 100 uA after a chain start
* ==============================================================================

.include ../cells/leprect.spice
.include match.spice
.include rf_source.spice

.param prf_dbm=0
.param vref=0.6
.param ton=20n
.param trise=10n
.param tloss=1.1u
.param tgap=5u
.param tafter=1.5u
.param tick=10n
.param tstop={tloss+tgap+tafter}

* ---------------------------------------------------------------- antenna

* RF on at ton with a real rise, as in the chain. The control block adds
* the loss at tloss, a fall of trise to zero, and the return tgap after
* tloss.
venv env 0 pwl(0 0 {ton} 0 {ton+trise} 1)
xsrc sp sn env 0 rf_source prf_dbm={prf_dbm}
xmatch sp sn rfp rfn match

* reference through its source resistance
vrefs vrefs 0 {vref}
rref  vrefs vref 10k

xdut rfp rfn vref vrect vout por_n 0 leprect

* always-on domain, switched in by por_n; 11 kohm draws at least 100 uA
* with vout anywhere in its window
rload vout nload 11k
xswitch nload por_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdomain por_n 0 50f

* ---------------------------------------------------------------- preset

* The chain's start state, copied from benches/chain.spice; the two change
* together.
.ic v(vrect)=1.38 v(vout)=1.2 v(por_n)=0
+ v(xdut.xpor.okn)=1.38 v(xdut.xpor.hold)=1.2

* ---------------------------------------------------------------- run

.csparam ton={ton}
.csparam trise={trise}
.csparam tloss={tloss}
.csparam tgap={tgap}
.csparam tick={tick}
.csparam tstop={tstop}

.control
set wr_singlescale
set wr_vecnames
save vrect vout por_n env

* envelope with a corner every tick while zero
let zero = tloss + trise
let rise = tloss + tgap
let ticks = floor((rise - zero)/tick + 0.5)
let shape = 0*vector(2*ticks + 12)
let shape[2] = ton
let shape[4] = ton + trise
let shape[5] = 1
let shape[6] = tloss
let shape[7] = 1
let index = 0
while index < ticks
  let shape[8 + 2*index] = zero + index*tick
  let index = index + 1
end
let shape[8 + 2*ticks] = rise
let shape[10 + 2*ticks] = rise + trise
let shape[11 + 2*ticks] = 1
alter @venv[pwl] = shape

* Steps of 25 ps while there is RF, 17 a cycle as in the chain. With the
* RF off the rectifier's stages settle as latches, and at 25 ps a 2 us
* pause ran past 30 minutes. The .tran sets no maximum step of its own,
* so ngspice takes it from tstep, or under nostepsizelimit from tstop/50,
* again at each resume. In the gap the envelope's corners then hold the
* step under about 5 ns, and the rail moves at most a few millivolts a
* step, as in the brownout bench.
unset nostepsizelimit
stop when time = $&zero
stop when time = $&rise
tran 25p $&tstop
set nostepsizelimit
resume
unset nostepsizelimit
resume

* figures come from leprect.rf_gap, which reads this table
wrdata rf_gap.txt v(vout) v(por_n) v(vrect) v(env)
.endc
.end
