// ==============================================================================
// ldo.va    Dropout-limited regulator with its quiescent draw
// ==============================================================================

`include "disciplines.vams"

// The loop is a transconductance from the output error to the pass current,
// so vout falls by i_load / g_loop from its no-load level, as the
// transistors' load regulation does. The pass current is at most what its
// on-resistance lets through from the rail, and never negative, since a
// PMOS pass cannot sink. The 200 pF output capacitor stands outside the
// model, as on the chip. i_quiet is the rail's draw of bias, regulator and
// power-on reset, the limiter's being in the core model.

module leprect_ldo(vrect, vout, gnd);
  inout vrect, vout, gnd;
  electrical vrect, vout, gnd;

  parameter real v_noload = 1.23   from (0:inf);   // V, output with no load
  parameter real g_loop   = 2.5e-3 from (0:inf);   // S, load regulation as a conductance
  parameter real r_on     = 1e3    from (0:inf);   // ohm, pass at full drive, from the dropout point
  parameter real r_div    = 2.4e6  from (0:inf);   // ohm, feedback divider
  parameter real i_quiet  = 8e-6   from [0:inf);   // A, rail draw of bias, regulator and POR
  parameter real v_bias   = 0.5    from (0:inf);   // V, rail at which the quiescent draw is half up
  parameter real i_soft   = 1e-6   from (0:inf);   // A, softness of the current limits

  real vr, vo, idrive, imax, ipass, diff;

  analog begin
    vr = V(vrect, gnd);
    vo = V(vout, gnd);

    // loop demand, limited by the pass and by its one direction
    idrive = g_loop * (v_noload - vo);
    imax   = (vr - vo) / r_on;
    diff   = idrive - imax;
    ipass  = 0.5 * (idrive + imax - sqrt(diff * diff + i_soft * i_soft));
    ipass  = 0.5 * (ipass + sqrt(ipass * ipass + i_soft * i_soft));

    I(vrect, vout) <+ ipass;
    I(vout, gnd)   <+ vo / r_div;
    I(vrect, gnd)  <+ i_quiet * 0.5 * (1.0 + tanh((vr - v_bias) / 0.1));
  end
endmodule
