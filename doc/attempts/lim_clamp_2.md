# Limiter fast clamp, attempt 2

## 1 Design

The divider, the 5T amplifier, the driver, the pull-down and the shunt mirror are those of the
first cut. Two changes bring the driver to the rail step in time.

The idle clamp of o1 is now an nfet_01v8_lvt diode (10/0.5 um) from o1 into the mirror diode node
md. Below the threshold it returns the mirror current into md, so o1 rests one lvt Vgs (about
0.4 V) above md, and md is the rail less the Vsg of a pfet_01v8 at 250 nA. The driver therefore
idles at a source-gate voltage of about 0.55 V, roughly 0.4 V short of the 0.95 V it needs to turn
on, where the first cut idled at 0.19 V. The reference tracks the pfet threshold over corners and
takes no bias branch. The clamp turns off by itself once the tap passes vref and o1 falls.

The compensation keeps its 650 fF to vss and 350 fF to vrect, but behind a 1.5 Mohm res_xhigh_po.
This adds a zero near 100 kHz, below the 1 to 2 MHz crossover. o1 itself carries only 52 fF to vss
and 29 fF to vrect plus the driver gate, about 0.2 pF in all, in the same 65 to 35 split, so a
0 dBm ramp still lifts o1 with the rail. On a fast rail step the resistor isolates the main
capacitors, and the amplifier, whose tail the injection capacitor lifts to several uA during the
step, moves o1 at tens of V/us.

An o1 capacitor cut to 80 fF without the series branch reached 2.05 V in a scratch step bench and
left 34 degrees of phase margin at 10 uA. A capacitor on the shunt gate made the clamp slower and
let the shunt conduct on a 0 dBm start. Lowering the idle o1 with a resistor in the md branch
helped the clamp but collapsed md below the tail at low rail, so the shunt conducted on start-up.

## 2 Results

The figures below were taken with `signoff sim signoff/leprect.toml BENCH --corner C --samples 0`,
lim_loop at `--at ishunt=1e-5,1e-4,1e-3,2e-3`. The quiescent current of lim is the iq_core_ua
figure of lim_leak at 1.45 V.

| Figure                                        | tt      | slow    | fast    |
|-----------------------------------------------|---------|---------|---------|
| clamp event 1, from 0 V (V)                   | 1.662   | 1.484   | 1.623   |
| clamp event 2, RF return from 1.55 V (V)      | 1.874   | 1.881   | 1.859   |
| clamp vrail_max_v (V)                         | 1.874   | 1.881   | 1.859   |
| lim_loop pm at 10 uA (deg)                    | 57.5    | 61.7    | 58.1    |
| lim_loop pm at 100 uA (deg)                   | 75.4    | 81.7    | 70.0    |
| lim_loop pm at 1 mA (deg)                     | 95.2    | 99.0    | 91.0    |
| lim_loop pm at 2 mA (deg)                     | 98.2    | 101.4   | 94.6    |
| lim_loop crossover, 10 uA to 2 mA (kHz)       | 1090 to 1824 | 1022 to 1495 | 1141 to 2240 |
| lim_leak shunt current (uA)                   | 3.4e-6  |         | 1.6e-4  |
| lim_leak quiescent of lim (uA)                | 0.79    |         | 1.02    |
| cold_start shunt current below 1.5 V (uA)     | 7.7e-6  |         |         |
| cold_start highest rail (V)                   | 1.667   |         |         |
| cold_start rail at 2 us and 5 us (V)          | 1.594, 1.602 |    |         |

## 3 Outcome

The candidate meets every check and replaces the first cut in the lim cell. The clamp row is met
with 69 mV of margin at slow, the phase margin is at least 57 degrees from 10 uA to 2 mA at every
corner, the shunt stays off below 1.5 V on the 0 dBm cold start, and the quiescent current is that
of the first cut. The rail of the cold start peaks at 1.667 V, well under the 2.08 V overshoot that
the first cut showed in the whole-chain bench at 0 dBm, which has not been run again.

Two points remain open. On event 1 at slow the rail reaches only 1.484 V within 0.6 us, where the
first cut reached 1.56 V, so the shunt may conduct a little during a +6 dBm start from 0 V at slow.
The clamp row is met there, but the cold start was run at typical only. Also, when the rail falls
after the peak, the injection capacitor pulls the limiter's bias input low and the tail stops for
a few tens of ns, which stretches the settling after a return.
