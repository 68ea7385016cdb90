* brownout: power-on reset and regulator on a falling rail at 100 uA
* ==============================================================================
* brownout.spice    Brown-out of the rail with the load running
* ==============================================================================

.include ../cells/bias.spice
.include ../cells/ldo.spice
.include ../cells/por.spice

.param vref=0.6
.param vlow=1.30
.param vhigh=1.60
.param vend=1.20
.param slope=1.1e6

* The rail rests at vlow while the bias starts and vout charges, then rises
* to vhigh at 30 mV/us, so the load is released with vout regulated. After
* a rest it falls to vend at slope (V/s), 1.1 V/us for the RF lost at
* 100 uA. The time step is at most 20 ns and never lets the rail move more
* than 5 mV.
.param tup=70u
.param tfall=100u
.param tend={tfall+(vhigh-vend)/slope}
.param tmax={min(20n,5m/slope)}
.csparam tend={tend}
.csparam tfall={tfall}
.csparam tmax={tmax}
vrail vsrc 0 pwl(0 0 2u {vlow} 60u {vlow} {tup} {vhigh} {tfall} {vhigh} {tend} {vend})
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
rload vout nload 11.0k
xswitch nload por_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdomain por_n 0 50f

.control
save vrect vout por_n
tran $&tmax $&tend 0 $&tmax

* por_n is high above half of its own supply, vout, and above 0.4 V, where
* the load switch starts to conduct
let half = 0.5*v(vout)
let level = v(por_n) - 0.5*(half + 0.4 + abs(half - 0.4))
meas tran t_release when level=0 rise=1
meas tran t_fall when level=0 fall=1 td=$&t_release

* rail and output as the load is cut
meas tran vrail_fall_v find v(vrect) at=$&t_fall
meas tran vout_fall_v  find v(vout)  at=$&t_fall

* output while the load runs, and while the rail falls
meas tran vout_min_v min v(vout) from=$&t_release to=$&t_fall
meas tran vout_max_v max v(vout) from=$&t_release to=$&t_fall
meas tran vout_sag_v min v(vout) from=$&tfall to=$&t_fall

* distance of the falling output above its window, negative once it leaves
let sag_margin_mv = 1000*(vout_sag_v - 1.152)

echo "vrail_fall_v = $&vrail_fall_v"
echo "vout_fall_v = $&vout_fall_v"
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
echo "vout_sag_v = $&vout_sag_v"
echo "sag_margin_mv = $&sag_margin_mv"
.endc
.end
