* ==============================================================================
* rail_source.spice    Norton model of the rectifier at 0 dBm
* ==============================================================================

* The current puts the rail at vdd while idraw leaves it: the 100 uA load,
* the regulator at full load, the bias and the limiter. With less drawn,
* the rail rises until the limiter clamps it, as it does on the chip. The
* draw differs by corner, so each bench measures it on a held rail first
* (the calibration in its control block) and sets idraw from it.

* rs is the rectifier's output resistance at 0 dBm and typical, from the pce
* bench with the rail held at 1.40 and 1.50 V.
.subckt rail_source vrect vss rs=13.3k idraw=108u
inorton vss vrect {vdd/rs + idraw}
rnorton vrect vss {rs}
.ends rail_source
