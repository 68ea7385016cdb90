// ==============================================================================
// por.va    Power-on reset with continuous hysteresis
// ==============================================================================

`include "disciplines.vams"

// Two bistable nodes stand in for the comparators and the latch. x follows
// the rail with hysteresis: the cubic folds where the drive reaches
// 2 / (3 sqrt 3), so x turns high at v_rise and low at v_fall. y is the
// set-reset cell: x high with vout above v_ok sets it, x low resets it, and
// x high with vout low holds it, so a sag of vout under load does not drop
// por_n. por_n is vout while y is high.

module leprect_por(vrect, vout, por_n, gnd);
  inout vrect, vout, por_n, gnd;
  electrical vrect, vout, por_n, gnd, x, y;

  parameter real v_rise = 1.43  from (0:inf);   // V, rail at release
  parameter real v_fall = 1.374 from (0:inf);   // V, rail at reset
  parameter real v_ok   = 1.12  from (0:inf);   // V, vout at which release is allowed
  parameter real tau    = 10e-9 from (0:inf);   // s, response of the bistable nodes

  real fold, u, sx, sv, w;

  analog begin
    fold = 2.0 / (3.0 * sqrt(3.0));

    // rail comparator with hysteresis
    u = (V(vrect, gnd) - 0.5 * (v_rise + v_fall)) / (0.5 * (v_rise - v_fall));
    I(x, gnd) <+ ddt(tau * V(x, gnd)) - (V(x, gnd) - pow(V(x, gnd), 3) + fold * u);

    // set-reset cell
    sx = 0.5 * (1.0 + tanh(4.0 * V(x, gnd)));
    sv = 0.5 * (1.0 + tanh((V(vout, gnd) - v_ok) / 0.01));
    w  = 3.0 * sx * sv - 1.5 * (1.0 - sx);
    I(y, gnd) <+ ddt(tau * V(y, gnd)) - (V(y, gnd) - pow(V(y, gnd), 3) + fold * w);

    V(por_n, gnd) <+ V(vout, gnd) * 0.5 * (1.0 + tanh(4.0 * V(y, gnd)));
  end
endmodule
