==============================================================================
leprect: 2.4 GHz RF power front end, 1.2 V at 100 uA
==============================================================================

1. Function
===========

leprect powers the always-on domain of a battery-free microcontroller in
SKY130 from 0 to +6 dBm of available power at 2.4 GHz. A lumped L-match
feeds a two-stage, fully differential, cross-coupled bridge rectifier with
MIM coupling capacitors and 100 pF of rail storage. A referenced shunt
limiter holds the rail (vrect) below the 1.95 V limit of the 1.8 V devices
at the sign-off corners and at the crossings of the ranges (with mismatch,
20 samples at slow and 19 at typical have been run, the highest at 1.891 V),
a PMOS-pass regulator with a five-transistor OTA and a source follower gives
1.2 V on a 200 pF on-chip output, and a power-on reset (POR) releases the
load once the rail and the output are both up. A beta-multiplier bias feeds
every amplifier from the rail, and the 0.6 V reference arrives through
10 kohm.

The block diagram below shows the signal path.

::

   100 ohm   +-------+ rfp  +--------------- core ---------------+
   dipole ---| L-    |------| rect: 2 stacked cross-coupled      |--+-- vrect
   0..+6 dBm | match |------| stages, 100 pF storage             |  |   (100 pF)
             +-------+ rfn  | lim: divider, pair, driver, shunt  |--+
                            +------------------------------------+  |
   vref 0.6 V --10 kohm--+-------------------+------------+         |
                         |                   |            |         |
                  +------+------+   +--------+-------+  +-+-------+ |
                  | bias        |-->| ldo: OTA,      |  | por:    |-+
                  | beta mult.  |-->| follower, pass |  | rail and|
                  +-------------+   | 200 pF         |  | vout    |
                                    +-------+--------+  +----+----+
                                            | vout 1.2 V     | por_n
                                            +--> always-on load (released while por_n is high)

2. Pins
=======

The top cell leprect has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Pin
     - Type
     - Function
   * - rfp, rfn
     - RF input
     - Differential RF from the L-match, AC-coupled into the rectifier
   * - vref
     - input
     - 0.6 V reference through its 10 kohm source resistance; draws no DC current
   * - vrect
     - supply
     - Rectified rail with its 100 pF storage; feeds every block
   * - vout
     - output
     - Regulated 1.2 V for the always-on domain, 200 pF on chip
   * - por_n
     - output
     - High (at vout) when the load may run; low in reset. Drives the load switch
   * - vss
     - ground
     - Substrate and return

3. Operating conditions
=======================

The figures of this datasheet hold under the conditions below. The three
sign-off corners combine process, supply and temperature as given.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Value
     - Note
   * - Available RF power
     - 0 to +6 dBm
     - at 2.4 GHz, from a 100 ohm differential source; -3 dBm is a stretch row
   * - Load on vout
     - 100 uA
     - switched by por_n; 11 kohm in the whole-circuit benches
   * - Reference
     - 0.6 V through 10 kohm
     - shared with the limiter and the POR
   * - Corner tt
     - tt, 1.45 V, 27 C
     - nominal resistors and capacitors
   * - Corner slow
     - ss, 1.45 V, -20 C
     - high resistors and capacitors
   * - Corner fast
     - ff, 1.95 V, 85 C
     - low resistors and capacitors

4. Electrical characteristics
=============================

Every row of the sign-off configurations is listed below with its limit,
its figure at the typical corner, its worst figure over the three corners
(and the mismatch samples, where the row has them), the margin to the limit
and the view it was simulated on. "Extracted layout" means the drawn core
(rectifier and limiter) from Magic's extraction with the other blocks as
schematics; "schematic" means a bench of bias, regulator and POR alone;
"model" means the Verilog-A model fitted in the same run. Rows whose margin
is negative stand in signoff/pending with their attempts.

.. include:: datasheet_tables.rst
   :start-after: .. electrical-characteristics
   :end-before: .. model-parameters

The drawn core passes DRC (Magic and KLayout) and LVS (netgen) in the same
run. Both planted faults of leprect.toml and the layout fault of core.toml
are caught: the POR's hysteresis resistor at a tenth of its value fails
por_hyst, one limiter divider unit left out fails model_rail6, and the
limiter pair's drains swapped fail LVS.

5. Start-up and reset timing
============================

The POR holds por_n low until the rail passes its rising threshold and
vout is above its own threshold, and resets only when the rail falls below
its falling threshold, so a sag of vout under load does not drop por_n. The
table gives the timing figures of run P at each corner.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Figure
     - tt
     - slow
     - fast
     - Source
   * - Release and regulation after RF on, chain, 0 dBm (us)
     - 0.172
     - 0.155
     - 0.278
     - extracted layout
   * - POR rising threshold (V)
     - 1.429
     - 1.428
     - 1.433
     - schematic
   * - POR hysteresis (mV)
     - 54.6
     - 55.4
     - 53.8
     - schematic
   * - vout when por_n releases, 0 dBm cold start from 0 V (V)
     - 1.363
     - no release in 4 us
     - 1.348
     - extracted layout
   * - Lowest vout on a 1.1 V/us rail fall until por_n falls (V)
     - 1.180
     - 1.164
     - 1.193
     - schematic
   * - Ride-through: RF lost at 100 uA to por_n's fall, `make rf-gap` (us)
     - 0.317
     - 0.408
     - 0.244
     - extracted layout
   * - vout at the release after a 5 us RF gap, `make rf-gap` (V)
     - 1.351
     - 1.175
     - 1.444
     - extracted layout

The regulator does not yet hold vout in its window through a cold start
from 0 V: the OTA turns the pass on late and vout overshoots before the
loop closes, so por_n releases on the overshoot (1.35 to 1.36 V), and at
slow the regulator has not started within the 4 us bench. Six attempts at
a fix are recorded in doc/attempts; none was taken. A start from a charged
output, as in the chain, releases and regulates at every corner. After an
RF gap the released output is held for the ride-through above; when the
RF returns after a longer gap, the second release comes on the same
overshoot at typical and fast. The two rf-gap rows are from `make rf-gap`
on the product files of run P, one run a corner, outside the sign-off run.

.. image:: ../plots/chain_startup.png
   :width: 480

The plot shows the chain at typical from the main job (`make`): the rail,
vout, por_n and the load current after RF on.

.. image:: ../plots/por_thresholds.png
   :width: 420

The POR's release and reset on a 3 mV/us rail ramp, from the model bench's
POR runs (schematic, records R3).

6. Quiescent current
====================

The rail draws the quiescent current below at 1.45 V with no load, besides
the rectifier's own leakage. The total is row iq of run P, a transient;
the split comes from the model bench's DC runs at typical (records R3) and
sums to 11.03 uA, 0.50 uA under the total.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Block
     - Current (uA)
     - Source
   * - Bias, regulator (with its 2.4 Mohm divider) and POR
     - 10.22
     - model bench, DC run of the schematics
   * - Limiter and its divider
     - 0.81
     - model bench, the clamp fitted to the DC sweep of the extracted core
   * - Total, row iq
     - 11.53
     - run P, iq bench

7. Regulation
=============

vout falls with load because the OTA's gain is set to about 15 by its
balance resistor, so that the systematic offset vanishes at 100 uA. The
table gives vout of the regulator's schematic on a 1.45 V rail (records R3).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Load (uA)
     - tt (V)
     - slow (V)
     - fast (V)
   * - 0
     - 1.2501
     - 1.2503
     - 1.2725
   * - 10
     - 1.2237
     - 1.2186
     - 1.2383
   * - 100
     - 1.1979
     - 1.1884
     - 1.2104
   * - 200
     - 1.1895
     - 1.1774
     - 1.2013

With no load vout rests above the window (1.250 V at typical and slow,
1.273 V at fast), and the load is never off once por_n is high, so this
sets no row; the window holds from 10 uA up.

.. image:: ../plots/vout_load.png
   :width: 420

8. Input power
==============

PCE into a held 1.45 V rail comes from the rectifier table that the model
bench takes from held-rail RF runs of the extracted core; the rail and vout
come from the model fitted at each corner, with 12 kohm on vout (100 uA at
1.2 V). Both are from records R3.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Power (dBm)
     - PCE tt (%)
     - PCE slow (%)
     - PCE fast (%)
     - rail tt (V)
     - rail fast (V)
     - vout tt (V)
     - vout slow (V)
   * - -6
     - 28.6
     - 18.4
     - 33.1
     - 0.746
     - 0.943
     - 0.743
     - 0.522
   * - -3
     - 45.4
     - 39.1
     - 48.7
     - 1.696
     - 1.695
     - 1.198
     - 1.189
   * - 0
     - 48.2
     - 44.8
     - 50.1
     - 1.704
     - 1.703
     - 1.198
     - 1.189
   * - +3
     - 43.8
     - 42.0
     - 44.7
     - 1.715
     - 1.715
     - 1.198
     - 1.189
   * - +6
     - 36.6
     - 35.7
     - 37.1
     - 1.731
     - 1.733
     - 1.198
     - 1.189

On the model, vout enters its window at -4.25 dBm (tt), -3.50 dBm (slow)
and -4.75 dBm (fast). PCE at 0 dBm from the pce bench of run P, on the
transistors with a 1 ps step, is given in section 4.

.. image:: ../plots/pce_power.png
   :width: 420

.. image:: ../plots/model_power_sweep.png
   :width: 420

9. Layout
=========

The core (rectifier and limiter) is drawn by layout/core.py with devices
from Magic's sky130 generators. It measures 259.3 x 332.4 um with 84 device
cells. Each cross-coupled pair is interdigitated with dummies, rfp and rfn
are mirror images of equal length, the stage-2 nfets sit in an isolated
p-well over deep n-well tied to vmid, the limiter's pair and mirror are
common-centroid, the divider units stand in one row with dummy ends, and
the tap wire is short and out from under the storage array. The bias,
regulator and POR are not drawn and are simulated as schematics with wire
estimates; the L-match is a bench component.

.. image:: ../plots/core_layout.png
   :width: 420

Gate resistance is not extracted. An estimate added to every rectifier
device costs 0.34 point of PCE at typical (`make gate-resistance`, README
section 5.5).

10. Model
=========

The Verilog-A model (model/core.va, model/ldo.va, model/por.va, compiled by
OpenVAF) is continuous-time. The core is a table of the rectifier's rail
current at 0.6, 1.1 and 1.5 V for -6, -3, 0, +3 and +6 dBm, quadratic in
the rail and a Hermite cubic in the RF amplitude, less the limiter's draw,
a divider conductance plus a softplus clamp fitted to a DC sweep. Under RF
the limiter settles 75 to 120 mV above its DC knee, so the knee is lifted
by dv_rf with RF present, set from a free-rail transistor run at +6 dBm;
the agreement row compares the model with a free-rail run at 0 dBm, which
the fit does not use. The regulator is a
transconductance from the output error to the pass current, limited by the
pass's on-resistance and never negative, with the rail's quiescent draw.
The POR is two bistable nodes with continuous hysteresis, one for the rail
comparator and one for the set-reset cell. The model bench fits every
parameter at each corner from transistor runs made in the same run, on the
extracted core and the schematics of bias, regulator and POR.

.. include:: datasheet_tables.rst
   :start-after: .. model-parameters
   :end-before: .. model-figures

The figures of the model and its agreement with the transistors follow.

.. include:: datasheet_tables.rst
   :start-after: .. model-figures

The records below run on the model fitted at each corner (records R3,
`make model-records`). The RF is lost for 100 us at 20 us with 100 uA
behind por_n.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Event
     - tt
     - slow
     - fast
   * - First release (us), vout (V)
     - 0.997, 1.225
     - 1.057, 1.132
     - 0.938, 1.237
   * - Reset after the RF is lost (us), rail (V)
     - 20.287, 1.296
     - 20.296, 1.306
     - 20.276, 1.298
   * - Second release after the RF returns (us), vout (V)
     - 120.518, 1.226
     - 120.507, 1.152
     - 120.497, 1.237

At slow the model's first release comes with vout at 1.132 V, under the
window: its POR releases once vout passes its fitted threshold of 1.117 V.

.. image:: ../plots/model_rf_fade.png
   :width: 420

The model has no limiter dynamics, so its highest rail in a cold start is
the clamp level (1.718 to 1.733 V at +6 dBm), while the transistors' rail
overshoots to as much as 1.88 V at +6 dBm before the limiter settles (row
vrail_max). It has no
RF ripple and no noise.

11. Noise
=========

No noise figure is given. ngspice has no periodic noise analysis, the
output is a DC supply for the always-on domain, and no row of the
specification asks for one.

12. Runs behind the figures
===========================

Run P is `bash .ci/run` on a clean clone of commit 8745986 with an empty
HOME, which runs pytest and `signoff run` on signoff/leprect.toml and
signoff/core.toml; the later commits change documents only. Records R3 is
the recipe of `make model-records` run on the same product files, which
fits the model at each corner and runs the records on it, and writes the
plots of sections 5 to 8 and 10. The chain plot is run P's chain run at
typical, drawn by leprect/plots.py.
