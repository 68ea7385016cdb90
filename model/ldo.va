// ==============================================================================
// ldo.va    Dropout-limited regulator with soft start and reset
// ==============================================================================

`include "disciplines.vams"

// The loop is a transconductance from the output error to the pass current,
// so vout falls by i_load / g_loop from its target, as the transistors' load
// regulation does. The pass current is at most what its on-resistance lets
// through from the rail, and never negative, since a PMOS pass cannot sink.
// The 200 pF output capacitor stands outside the model, as on the chip.
// i_quiet is the rail's draw of bias, regulator and power-on reset, the
// limiter's being in the core model.
//
// The target is the lower of the ramp node and v_noload. The ramp rises at
// ramp_rate while rail_low is low and the bias runs, and stops a little past
// v_noload. While rail_low is high the pass is off and the ramp stands, or
// follows vout down, so a release continues from the present vout. Without
// bias the ramp is set to vout. ramp_done is a bistable node, set once the
// ramp has passed v_noload and cleared when the ramp falls back below it or
// the bias stops. rail_low and ramp_done are logic levels in the rail domain.

module leprect_ldo(vrect, rail_low, vout, ramp_done, gnd);
  inout vrect, rail_low, vout, ramp_done, gnd;
  electrical vrect, rail_low, vout, ramp_done, gnd, ramp, done;

  parameter real v_noload  = 1.23   from (0:inf);   // V, output with no load
  parameter real g_loop    = 2.5e-3 from (0:inf);   // S, load regulation as a conductance
  parameter real r_on      = 1e3    from (0:inf);   // ohm, pass at full drive, from the dropout point
  parameter real r_div     = 2.4e6  from (0:inf);   // ohm, feedback divider
  parameter real i_quiet   = 8e-6   from [0:inf);   // A, rail draw of bias, regulator and POR
  parameter real v_bias    = 0.5    from (0:inf);   // V, rail at which the bias is half up
  parameter real i_soft    = 1e-6   from (0:inf);   // A, softness of the current limits
  parameter real ramp_rate = 0.5e6  from (0:inf);   // V/s, soft-start ramp
  parameter real v_over    = 0.05   from (0:inf);   // V, ramp's end above v_noload
  parameter real tau       = 10e-9  from (0:inf);   // s, response of the ramp and done nodes

  real vr, vo, vramp, bias, held, target, idrive, imax, ipass, diff;
  real rise, excess, follow, slope, set_done, clear_done, w, fold;

  analog begin
    vr = V(vrect, gnd);
    vo = V(vout, gnd);
    vramp = V(ramp, gnd);
    fold = 2.0 / (3.0 * sqrt(3.0));
    bias = 0.5 * (1.0 + tanh((vr - v_bias) / 0.1));
    held = 0.5 * (1.0 + tanh((V(rail_low, gnd) - 0.5 * vr) / 0.05));

    // ramp node, in volts of target; the last term is a 1 ms leak to vout
    // that gives the node a DC level while it stands
    rise   = 0.5 * (1.0 - tanh((vramp - v_noload - v_over) / 0.005));
    excess = (vramp - vo) / 0.005;
    if (excess > 30.0)
      follow = 0.005 * excess;
    else
      follow = 0.005 * ln(1.0 + exp(excess));
    slope  = bias * (1.0 - held) * ramp_rate * rise
           - bias * held * follow / tau
           - (1.0 - bias) * (vramp - vo) / tau
           - (vramp - vo) / 1e-3;
    I(ramp, gnd) <+ 1e-9 * (ddt(V(ramp, gnd)) - slope);

    // ramp done, set past v_noload, cleared below it or without bias
    set_done   = bias * 0.5 * (1.0 + tanh((vramp - v_noload - 0.5 * v_over) / 0.005));
    clear_done = 1.0 - bias * 0.5 * (1.0 + tanh((vramp - v_noload + v_over) / 0.005));
    w = 3.0 * set_done - 1.5 * clear_done;
    I(done, gnd) <+ ddt(tau * V(done, gnd)) - (V(done, gnd) - V(done, gnd) * V(done, gnd) * V(done, gnd) + fold * w);
    V(ramp_done, gnd) <+ vr * 0.5 * (1.0 + tanh(4.0 * V(done, gnd)));

    // target, the smooth lower of the ramp and v_noload
    diff   = vramp - v_noload;
    target = 0.5 * (vramp + v_noload - sqrt(diff * diff + 1e-6));

    // loop demand, limited by the pass and by its one direction
    idrive = g_loop * (target - vo);
    imax   = (vr - vo) / r_on;
    diff   = idrive - imax;
    ipass  = 0.5 * (idrive + imax - sqrt(diff * diff + i_soft * i_soft));
    ipass  = 0.5 * (ipass + sqrt(ipass * ipass + i_soft * i_soft)) * (1.0 - held);

    I(vrect, vout) <+ ipass;
    I(vout, gnd)   <+ vo / r_div;
    I(vrect, gnd)  <+ i_quiet * bias;
  end
endmodule
