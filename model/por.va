// ==============================================================================
// por.va    Power-on reset with continuous hysteresis
// ==============================================================================

`include "disciplines.vams"

// Two bistable nodes stand in for the comparators and the latch. x follows
// the rail with hysteresis: the cubic folds where the drive reaches
// 2 / (3 sqrt 3), so x turns high at v_rise and low at v_fall. rail_low is
// the rail while x is low. y is the set-reset cell: x high with vout above
// v_ok and ramp_done high sets it, x low resets it, and x high otherwise
// holds it, so a sag of vout under load does not drop por_n. por_n is vout
// while y is high.

module leprect_por(vrect, vout, ramp_done, rail_low, por_n, gnd);
  inout vrect, vout, ramp_done, rail_low, por_n, gnd;
  electrical vrect, vout, ramp_done, rail_low, por_n, gnd, x, y;

  parameter real v_rise = 1.43  from (0:inf);   // V, rail at which the reset ends
  parameter real v_fall = 1.374 from (0:inf);   // V, rail at which the reset starts
  parameter real v_ok   = 1.12  from (0:inf);   // V, vout at which release is allowed
  parameter real tau    = 10e-9 from (0:inf);   // s, response of the bistable nodes

  real vr, fold, u, sx, sv, sd, w;

  analog begin
    vr = V(vrect, gnd);
    fold = 2.0 / (3.0 * sqrt(3.0));

    // rail comparator with hysteresis
    u = (vr - 0.5 * (v_rise + v_fall)) / (0.5 * (v_rise - v_fall));
    I(x, gnd) <+ ddt(tau * V(x, gnd)) - (V(x, gnd) - V(x, gnd) * V(x, gnd) * V(x, gnd) + fold * u);
    sx = 0.5 * (1.0 + tanh(4.0 * V(x, gnd)));
    V(rail_low, gnd) <+ vr * (1.0 - sx);

    // set-reset cell
    sv = 0.5 * (1.0 + tanh((V(vout, gnd) - v_ok) / 0.01));
    sd = 0.5 * (1.0 + tanh((V(ramp_done, gnd) - 0.5 * vr) / 0.05));
    w  = 3.0 * sx * sv * sd - 1.5 * (1.0 - sx);
    I(y, gnd) <+ ddt(tau * V(y, gnd)) - (V(y, gnd) - V(y, gnd) * V(y, gnd) * V(y, gnd) + fold * w);

    V(por_n, gnd) <+ V(vout, gnd) * 0.5 * (1.0 + tanh(4.0 * V(y, gnd)));
  end
endmodule
