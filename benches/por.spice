* por: release and falling threshold of the power-on reset on a slow rail ramp
* ==============================================================================
* por.spice    Release and hysteresis of the power-on reset
* ==============================================================================

.include ../cells/bias.spice
.include ../cells/ldo.spice
.include ../cells/por.spice

.param vref=0.6
.param vlow=1.30
.param vhigh=1.48
.param slope=0.75e3

* The rail rises to vlow in 2 us and rests there while the bias starts and
* vout charges. It then sweeps through both thresholds at slope (V/s), so
* a 1 us comparator delay costs 0.75 mV at the rail. The run ends at tdown,
* 525 us, which the tran line repeats. Steps of 250 ns move the rail by
* 0.19 mV; against 100 ns steps the thresholds moved by 0.1 mV at tt.
.param tup={40e-6 + (vhigh - vlow)/slope}
.param tdown={tup + 5e-6 + (vhigh - vlow)/slope}
vrail vsrc 0 pwl(0 0 2u {vlow} 40u {vlow} {tup} {vhigh} {tup+5u} {vhigh} {tdown} {vlow})
rrail vsrc vrect 10

* reference through its source resistance
vrefs vrefs 0 {vref}
rref  vrefs vref 10k

xbias vrect ibl ibo ibp 0 bias
xldo  vrect vref ibo fb fb vout 0 ldo
xpor  vrect vref ibp vout por_n 0 por

* limiter client of the bias, its own diode
xmlim ibl ibl 0 0 sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08

* always-on domain, 100 uA at 1.2 V, switched in by por_n
rload vout nload 11.9k
xswitch nload por_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdomain por_n 0 50f

.control
save vrect vout por_n
tran 250n 525u 0 250n

* por_n is high above half of its own supply, vout, and above 0.4 V, where
* the load switch starts to conduct
let half = 0.5*v(vout)
let level = v(por_n) - 0.5*(half + 0.4 + abs(half - 0.4))
meas tran t_release when level=0 rise=1
meas tran t_fall when level=0 fall=1 td=$&t_release
meas tran release_v find v(vrect) at=t_release
meas tran fall_v find v(vrect) at=t_fall
let hyst_mv = 1000*(release_v - fall_v)
echo "release_v = $&release_v"
echo "hyst_mv = $&hyst_mv"
.endc
.end
