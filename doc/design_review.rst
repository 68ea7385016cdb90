..
   ===========================================================================
   design_review.rst    Findings of the plan reviews and their coverage
   ===========================================================================

=======================
leprect design review
=======================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it,
through three lenses (ordinary operation, limits and mode changes, budgets),
and again later from the plan and the specification alone. Every finding was
worked by hand as a failing case. The table below gives each case, its
severity, the fix or the reason for none, and the test or run that covers it.
A run is a `signoff sim` run of the schematic unless it says otherwise, and
its figures are in the README, section 4.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - ss, -20 C, rail 1.30 V, 100 uA: OTA floor, follower and pass need 1.45
       to 1.6 V, so the pass gets less than its threshold.
     - blocks rows
     - The slow corner keeps the 1.45 V rail. The follower's well is tied to
       its source, and the follower is a low-Vt PMOS because a pfet_01v8
       follower and pass need about 1.6 V at ss, -20 C (three recorded
       attempts, doc/attempts).
     - `make dr-ldo-dc`: ldo_dc at tt, slow and fast, 1.95 to 1.2 V at 0 and
       100 uA, printing OTA output, replica foot, pass gate and vout.
   * - DR2
     - The pass \|Vgs\| spreads 0.2 V over corners and a low-gain OTA passes it
       to vout. The 5T balance point sits 0.7 V above what the follower needs.
     - blocks rows
     - OTA gain near 15 set by a resistor to a replica of pass and follower at
       their 100 uA densities, so the balance point tracks the corner.
     - ldo_dc (balance point at each corner); ldo_loop at 100 uA (crossover
       and the phase of each stage at crossover).
   * - DR3
     - The 2.4 Mohm divider's tap pole near 11 MHz was left out of the phase
       budget.
     - blocks a row
     - Feed-forward capacitor across the upper resistor; the phase of the tap
       is printed at crossover.
     - `make dr-ldo-loop`: ldo_loop at 100 uA at tt and fast, with the
       resistors' body capacitance in the kit's model.
   * - DR4
     - A: a rail-to-gate capacitor turns the shunt on during a 0 dBm start and
       the bias never gets its rail. B: a 0.25 uA pair is too slow for a
       +6 dBm ramp. C: a 5T output can't pull the shunt gate to vss, so it
       leaks at 1.45 V.
     - blocks rows and start-up
     - Driver fed from vrect with a bias-free pull-down; the shunt is the
       output of a mirror whose input is the gate node, and the loop is
       compensated to vss behind 1.5 Mohm. An lvt diode holds the idle
       driver near turn-on, so a +6 dBm step reaches the shunt in tens of ns
       (doc/attempts/lim_clamp_2.md).
     - clamp at every corner (row vrail_max); `make dr-cold-start` (0 dBm from
       0 V, 5 us, at each corner, with a plot of vrect, shunt gate and bias
       current); `make dr-lim-leak` (shunt current at 1.45 V, fast).
   * - DR5
     - A rail source at vdd behind 6 kohm sits 0.5 V low at 100 uA, so the LDO
       benches drop out whatever the design.
     - blocks a row (bench)
     - Norton source of the rectifier's output resistance (13.3 kohm, pce bench
       at 1.40 and 1.50 V, tt). Each LDO bench measures the draw on a held rail
       first and sets the Norton current from it, at every corner.
     - `make dr-ldo-step`: ldo_step at slow prints vrail_v at 100 uA.
   * - DR6
     - The chain starts at 1.38 V, inside the POR's hysteresis, so either POR
       state and a dead bias are valid, and t_ready can pass with no release.
     - false pass
     - Initial conditions put the POR in reset. The chain's measurement
       withholds both figures unless por_n is low and the bias reference above
       0.1 uA at t = 0.
     - `make dr-chain-t0` (chain at each corner prints por_n_t0_v and
       iref_t0_ua); bias_start prints the reference from an operating point
       with a zero guess; tests/test_chain.py.
   * - DR7
     - The POR's output runs from vout, so a bench of bias and POR alone never
       releases.
     - blocks rows (bench)
     - The por bench holds bias, LDO with its switched 100 uA load, and POR.
     - por at every corner and its 20 mismatch samples (rows por_release,
       por_hyst and their mismatch rows).
   * - DR8
     - A 2 us chain at 2.4 GHz may cost 20 CPU-minutes a run, 500 for 25 runs.
     - CI time
     - One chain, pce and por run were timed at typical and CI budgeted from
       them. Long sweeps are make targets.
     - `make dr-timing`; the timed whole sign-off run in the README.
   * - DR9
     - The budget tables did not balance at the real rail and left out each
       client's mirror branch.
     - cosmetic
     - The budget is computed at the real rail (the limiter's 1.60 V when there
       is surplus), with every term, and must sum back to the available power.
     - tests/test_budget.py.
   * - DR10
     - On a slowly falling rail at 100 uA, vout may leave regulation before the
       POR's falling threshold.
     - degrades function
     - The ldo_dc sweeps give the lowest regulating rail at 100 uA (1.27 V at
       slow), below the POR's falling threshold, now 1.374 V (DR17).
     - `make brownout`: the rail falling at 100 uA at 1 mV/us and 1.1 V/us at
       every corner, printing the rail and vout when por_n falls.
   * - DR11
     - At 1.95 V, 85 C and no load, the pass leaks four times the divider
       current and vout rises past 1.248 V.
     - blocks a row at fast
     - The follower's bias source pulls the pass gate to the rail, and the pass
       L is 0.18 um (22 nA with its gate at the rail). Partly open: the low-Vt
       follower still leaks against its 2.6 uA pull-up at fast, the pass gate
       stays 0.162 V under a 1.95 V rail, and vout reads 1.296 V at no load
       (`make dr-ldo-dc`). No row reads vout at no load, and ldo_loop at 0 uA
       keeps its margin.
     - ldo_dc at fast, 0 uA, prints the pass current.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2.1
     - A POR that watches only the rail releases the load at ss with vout far
       below 1.2 V, because the pass can't charge 200 pF in time.
     - blocks function
     - A second comparator holds the release until vout is above about 1.12 V;
       the rail thresholds are unchanged. Still open on the high side: from
       0 V the unbiased regulator leaves its pass on, vout follows the rail to
       about 1.6 V, and the release comes there (1.55 to 1.61 V).
     - Row vout_release of the project's configuration (cold_start at every
       corner, vout at the release within 1.152 to 1.248 V), unmet and listed
       in signoff/pending.
   * - R2.2
     - The clamp bench starts from an empty rail and misses the overshoot when
       +6 dBm returns to a charged rail after a pause.
     - false pass
     - The clamp bench adds a 2 us RF pause and a return at +6 dBm with vout
       charged, and vrail_max_v is the highest rail over both events.
     - clamp at every corner (row vrail_max).
   * - R2.3
     - vout_v and t_ready_us can pass with the load switched off or a POR that
       cycles.
     - false pass
     - The chain's measurement prints both only if por_n stays high and the
       load draws at least 90 uA from its release to the end of the run.
     - tests/test_chain.py; chain at every corner.

.. list-table:: Findings of the review of the layout, start-up and model plan
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR12
     - The regulator lets charge into its 200 pF output while its loop is not
       in control: vout follows the rail before the bias runs (0 dBm cold
       start) and while the rail ramps (chain). The OTA output, behind
       150 kohm and 2.9 pF to vss, is the node that fails, not the pass gate.
     - blocks rows
     - Partly fixed. The lag capacitor returns to the rail, so the OTA
       output and the pass gate ride a rising or falling rail, and the
       divider is trimmed to 1.18 Mohm. The bias-free hold, precharge and
       soft start of attempt 1 held the cold start under 1.248 V at typical
       and fast but broke the start row at slow and were not taken
       (doc/attempts/ldo_startup_1.md). Attempt 2 (low-Vt pair and mirror,
       wider pass, the soft start) met the cold start and the chain at tt
       and slow in the start-up proxy, but the soft start's resistor-held
       nodes find false operating points; attempt 3 held them with
       transistors and overshot, and attempt 4 made its resistors of MOS
       devices, which spread too far over the corners
       (doc/attempts/ldo_startup_2.md to _4.md).
       None was taken. The POR's hold inverter now runs from the rail, so
       por_n no longer rises with vout at 0.74 to 0.94 V in the +6 dBm cold
       start. Open after six attempts: vout at the cold-start release
       (1.35 to 1.36 V, none within 4 us at slow), the chain's highest
       vout at typical and fast, vout at the end of the cold start, and
       the +6 dBm cold start, which releases on a 1.38 to 1.55 V
       overshoot. Attempt 5, the start sequence of DR18, met the cold
       start at typical and slow and the chain at every corner on the
       extracted core, but released at 1.305 V at fast, and its sign-off
       run failed on POR mismatch samples that did not run, the model
       bench and CI time; it was not taken (doc/attempts/ldo_startup_5.md).
       Attempt 6 met every start row at every corner but lost 5 of 60 POR
       mismatch samples and would take CI over its CPU budget; it was not
       taken either (doc/attempts/ldo_startup_6.md, DR25 to DR32).
     - Rows vout_release and vout_end (cold_start at every corner),
       vout_peak, vout_dip and vout_mismatch (chain), brownout; `make range`
       adds the chain at +3 and +6 dBm and a +6 dBm cold start.
       vout_release, vout_peak and vout_end stand in signoff/pending.
   * - DR13
     - Benches that read devices inside the core (@m...xmsh) or probe its
       inner nets stop with an ngspice error on the extracted netlist, and a
       layout fault would be a crash, not a catch.
     - false fail
     - lim_loop takes the shunt current from a 0 V source at the core's vrect
       pin less the core's idle draw at a held 1.45 V. With RF on, that pin
       also carries the rectifier's current, so cold_start and lim_leak read
       the shunt from a bench copy driven by the labelled gate and the rail.
       Every inner net a bench reaches is labelled on metal (xrect/vmid,
       in1p, in1n, in2p, in2n, xlim/g, xlim/tap), and benches below the
       schematic top spell the flat extracted name (doc/failures.rst, 6.6).
     - lim_pm and vout_release run on the extracted core in the sign-off run;
       the layout fault of signoff/core.toml is caught by LVS. A pce_core run
       with one via3 of stage 2 removed reached the labelled .ic nets, with
       PCE falling to 4 to 8 % and not settling.
   * - DR14
     - The rectifier's pw2dn and ps2dn well diodes have no device in Magic's
       extraction, so LVS of the core fails.
     - blocks LVS
     - Both instances removed. The stage-2 p-well over deep n-well is tapped
       to vmid and extracts as that net.
     - LVS of signoff/core.toml.
   * - DR15
     - A model of the rectifier, regulator and POR without the limiter
       settles 18 % above the transistors' rail.
     - blocks a row
     - Fixed. The core model's rail current is the rectifier's envelope
       table less the limiter's draw, fitted at each corner to a DC sweep
       of the extracted core from 0.5 to 2.4 V with 10 mV points, so the
       model holds the clamp. Under RF the clamp sits 75 to 120 mV above
       its DC knee; a free-rail RF run at +6 dBm sets that rise, and the
       agreement is taken at 0 dBm, a run not used in the fit. The model's
       +6 dBm cold start reaches 1.710 to 1.759 V (records R1).
     - Rows model_vrect, model_vout and model_rail6 (bench model, every
       corner); the fault with one divider unit left out fails
       model_rail6.
   * - DR16
     - 23 chain runs, three cold starts, the model, its fault and the drawn
       core's checks add to about 18,000 CPU-s, past CI's 120 minutes on two
       cores.
     - CI time
     - The whole-circuit rows simulate the extracted core with each
       transistor's fingers merged into one device (93 transistors to 19), the
       chain runs 1.1 us and the cold start 4 us, both at 25 ps steps, and
       every bench's CPU time is recorded. The model bench fits from
       held-rail RF runs at 20 ps steps and a 0.6 us held-load run, about
       80 CPU-s a corner, and the por bench takes 250 ns steps.
     - The timed clean-clone CI run in the README, section 6.
   * - DR17
     - When the RF is lost at 100 uA the rail falls at about 0.5 V/us, and the
       first cut's POR (125 nA comparator behind 7.2 Mohm, a power-up
       capacitor pulling toward release) let the rail reach 1.17 V with
       por_n high while vout sank to 0.96 V.
     - degrades function
     - The POR's tap is a compensated divider, its rail comparator has a
       2.6 uA first stage and a second stage, the power-up capacitors are
       gone (a bias detector opens the pull-up instead), and the thresholds
       are 1.43 and 1.374 V. por_n falls about 70 ns after the rail passes
       the threshold, at 1.34 V, and the regulator's OTA output follows the
       falling rail on its lag capacitor (DR12), so vout stays in its window
       until then.
     - Row brownout (1.1 V/us at 100 uA at every corner since DR20, lowest
       vout until por_n falls); `make brownout` records the 1.1 V/us and
       1 mV/us falls.

.. list-table:: Findings of the review of the start sequence, drawn blocks and antenna
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR18
     - A soft start discharged by por_n holds vout at 0 V and never releases;
       discharged by the rail comparator, the chain discharges its preset
       ramp and releases at 0.15 us with the pass off, and the 100 uA load
       pulls 200 pF to 0.63 to 0.82 V. The same happens after a short RF gap.
     - blocks rows
     - Open. The product's regulator has no soft start, so the case does not
       arise in it, and its start rows stay unmet (DR12). Attempt 5 built the
       start sequence this finding asks for: the ramp discharged only through
       the reset state and restarted from the present vout, the OTA output
       tied to the replica's foot in reset, and ramp_done in the POR's set
       path. It met vout_peak and vout_dip at every corner and vout_release
       at typical and slow on the extracted core, and was not taken
       (doc/attempts/ldo_startup_5.md).
     - Rows vout_peak and vout_dip (chain at every corner) and vout_release
       and vout_end (cold_start at every corner); `make rf-gap` records a
       5 us RF gap at 100 uA at every corner. vout_dip is met; the other
       three stand in signoff/pending.
   * - DR19
     - A bench that reads a device inside a drawn block stops with an error;
       with a ramp device sharing the vref side, ldo_loop's injection at vref
       reaches the OTA only in part and reads a false loop gain.
     - false pass
     - Open. ldo_loop opens the loop between the divider tap fb and fbin,
       the OTA's input and the only gate on the tap, by a voltage and a
       current injection there, so the whole loop passes the break whatever
       sits on the vref side. Attempt 5 put its ramp on a device
       beside the fb device and printed that device's share of the tail
       (about 1e-4 % or less at every corner). The bias and the regulator
       are not drawn yet; the bias reference is still read from xmref in
       chain, cold_start and bias_start, and moves to a client-diode copy
       when the bias is drawn.
     - ldo_loop at every corner, at 0 and 100 uA, with the rail held at
       the corner's supply and held by the limiter (row ldo_pm).
   * - DR20
     - The brownout bench falls at 0.5 V/us, but with the regulator in
       regulation the rail carries the whole load and falls at about
       1.0 V/us; the POR's 70 ns then costs 77 mV of rail.
     - false pass
     - The bench falls at 1.1 V/us. The POR is unchanged (2.6 uA first
       stage, por_n about 60 ns after the threshold); at 1.1 V/us the row's
       lowest vout is 1.180 V (tt), 1.164 V (slow) and 1.193 V (fast), met,
       on the schematic in CI run O (README, section 1).
       Attempt 5's POR, with a 3.9 uA first stage, asserted about 46 ns after
       the threshold and was not taken with it.
     - Row brownout at every corner; `make brownout`.
   * - DR21
     - After an RF gap that takes the rail to 0.5 V for 10 us, the bias
       start-up, armed by charge on sx, leaves the reference at 6 nA (slow)
       1 us after the rail returns.
     - degrades function
     - Fixed. The start-up is armed by the loss of the reference: a
       bias-free pull-up on sy against a 2x sense copy, a kick on the mirror
       gate, and 50 fF from sy to the rail for fast returns.
     - Row bias_start at every corner, with its second event (1.6 V down to
       0.5 V for 10 us, back at 3 V/us, reference read 1 us after the
       return): 0.273 uA (tt), 0.222 uA (slow) and 0.349 uA (fast) at the
       second event, on the schematic in CI run O, met.
   * - DR22
     - With the drawn blocks' per-finger netlists the whole-circuit runs grow
       from about 73 to 260 transistors and CI passes 10,000 CPU-s.
     - CI time
     - Not yet reached: the regulator, POR and bias are still schematics,
       and every bench's CPU time is recorded.
     - The timed clean-clone CI run in the README, section 6.
   * - DR23
     - After a 1 us RF gap at 100 uA, vout follows the rail down and back
       up with the pass fully on, and the POR releases again at 1.285 V; the
       +6 dBm cold start releases at 1.54 V.
     - blocks function
     - Open. The product's regulator still leaves its pass on while the rail
       returns: in `make rf-gap` (README, section 5.6) the second release
       comes with vout at 1.351 V (tt) and 1.444 V (fast), over the window,
       and at 1.176 V at slow, listed in signoff/pending as
       rf_gap_second_release. Attempt 5's start sequence gave 1.157 V (tt),
       1.216 V (slow) and 1.140 V (fast) and was not taken (DR18).
     - `make rf-gap` at every corner; `make range` (+6 dBm cold start,
       listed in signoff/pending as cold_start_6dbm).
   * - DR24
     - Over 20 slow mismatch samples the clamp's peak on the RF return
       reaches 1.9545 V, over the 1.95 V of the 1.8 V devices.
     - blocks function
     - The limiter's driver was mended for DR34. Over 20 slow samples the
       peak is now 1.864 to 1.891 V, and over 19 of 20 tt samples 1.853 to
       1.881 V; tt sample 11 stopped on an ngspice error (a number out of
       range in a power) and gave no figure. No row gates mismatch on the
       clamp.
     - One `signoff sim` run of the clamp at slow and tt with 20 mismatch
       samples each, from a configuration outside the project that adds
       that row; not in CI.

The fourth review read start-up attempt 5 as measured on the extracted core
(DR25 to DR27, from whole-circuit runs with the regulator's and POR's inner
nodes saved) and then the plan's new items 7 to 10 of the start sequence
(DR28 to DR31); DR32 comes from the model bench run on attempt 5's commit.
Attempt 6 (doc/attempts/ldo_startup_6.md) was built to answer them and was
not taken, so the product's regulator has none of its start sequence and
each finding below is open in it. "Attempt 6's CI run" is `bash .ci/run` on a
clean clone of commit 5789df2, which held attempt 6; it was stopped after
the chain, POR, model and small benches had run, once the POR's mismatch
rows had failed.

.. list-table:: Findings of the fourth review
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR25
     - 0 dBm cold start at fast: at each release from reset the pass comes
       up at about 330 uA, the 100 pF rail falls through the POR's
       hysteresis in tens of nanoseconds, and rail_low rises 13 times before
       por_n releases at 1.305 V on an unramped burst.
     - blocks rows
     - Open. Attempt 6 paused the ramp in a reset and clamped the pass with
       a current limit from a sense copy held at vout; its cold start
       released at 1.231, 1.226 and 1.237 V (tt, slow, fast) with one rail
       reset at fast, and was not taken: its POR samples failed (DR31) and
       its whole-circuit runs cost about 1.6 times as much (DR22).
     - Row vout_release; the cold start's inrush and rail resets were
       printed by attempt 6's post script (`signoff sim` cold_start at
       every corner on commit 74004c8).
   * - DR26
     - ramp_done reads done whenever the soft-start device is starved: at
       tt from 0.6 to 1.4 us with vout under 0.3 V, and at fast once the
       reset tied ss to vss.
     - degrades function
     - Open. Attempt 6 latched ramp_done, set with ss past the handover
       and vout charged and cleared only by the ramp's restart; it rose
       0.3, 1.0 and 0.03 us before the release (tt, slow, fast).
     - Attempt 6's cold start (t_ramp_done_us beside t_release_us).
   * - DR27
     - The limiter's shunt follows a falling rail slowly: 464 to 472 uA flow
       through it with the rail under 1.5 V in the cold start.
     - degrades function
     - Open. In attempt 6 it still carried 451 to 465 uA. The driver mended
       for DR34 turns the shunt on sooner and it carries 651 uA (tt) and
       701 uA (slow), against 467 and 457 uA before (README, section 4.1).
     - cold_start's ishunt_low_ua at every corner.
   * - DR28
     - A ramp asked at 0.6 to 1.2 V/us needs more than the inrush bound.
     - blocks rows
     - Fixed in the plan (0.3 to 0.7 V/us). Attempt 6 ramped at 0.481,
       0.294 and 0.594 V/us, 2 % under at slow.
     - Attempt 6's cold start (vout_ramp_v_per_us).
   * - DR29
     - With a bound from above alone the pass comes up near 0 uA where the
       load is released with it, and the 100 uA step takes vout under
       1.0 V.
     - blocks rows
     - Open in the product. Attempt 6 kept the replica preset and clipped
       it from above only; its chain's lowest vout was 1.149, 1.116 and
       1.191 V, and the brown-out bench's release dip 1.145, 1.121 and
       1.164 V.
     - Row vout_dip; `make brownout` on commit 74004c8.
   * - DR30
     - A standing minimum current in the pass would take iq to about 21 uA.
     - blocks rows
     - No standing current was added; attempt 6's iq was 10.92 uA at tt.
     - Row iq, attempt 6's CI run.
   * - DR31
     - With the pass held off through long resets the dividers' inner nodes
       have no DC path; attempt 5 lost 4 of 60 por samples to an ngspice
       overflow.
     - blocks rows
     - Open. The product's regulator bounds fb and its lag node with off
       devices' drain diodes; the POR's dividers are not bounded. Attempt 6
       bounded every inner node of the POR's dividers and the regulator's
       fb; every por sample then ran, but in its CI run 5
       of the 60 samples missed their rows: releases at 1.453 V (fast),
       1.543 and 1.594 V (slow), a hysteresis of 26.7 mV (tt), and one tt
       sample with no figure. In slow sample 15 the release kick of the
       pass gate drags oa to -1.1 V through the follower's gate-source
       capacitance and the pass turns fully on (doc/failures.rst 2.39).
     - Rows por_release_mismatch and por_hyst_mismatch, 60 samples.
   * - DR32
     - The model's fit read the reset as dropout and the compiled model
       rejected r_on = -285 ohm.
     - blocks rows
     - Open in the product, whose model has no reset. For attempt 6 the
       regulator was fitted on a transient with rail_low driven by the
       bench and the model carried rail_low, the ramp and ramp_done
       (commit f99bff9); model_vrect 0.04 to 0.51 %, model_vout 1.179 to
       1.205 V, model_rail6 1.713 to 1.762 V; on attempt 5's cells with the
       same model the limiter-divider fault failed model_rail6 at every
       corner (2.21 to 4.58 V).
     - Rows model_vrect, model_vout and model_rail6 (`signoff sim` model at
       every corner on commit 74004c8).

The last findings came from later readings of the benches.

.. list-table:: Findings on the benches
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR33
     - ldo_loop's formula missed fb's route through the mirror to the pass
       gate: 67.3 degrees read, 46.7 true (slow, 100 uA).
     - false pass
     - Loop opened at fb; pull-up mostly fixed; lag zero 230 kHz.
     - Row ldo_pm, both rails.
   * - DR34
     - The clamp bench never ran at the crossings; at ss, -20 C, low RC
       the +6 dBm return peaked at 1.967 V.
     - blocks a row
     - Driver L 0.3; o1's high-frequency capacitors halved.
     - Row vrail_max in crossings.toml.
