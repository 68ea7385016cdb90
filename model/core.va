// ==============================================================================
// core.va    Envelope model of the L-match, rectifier and limiter
// ==============================================================================

`include "disciplines.vams"

// The rail current is the rectifier's envelope current less the limiter's
// draw. The rectifier's part is a table of the current it gives into a
// held rail, at three rail levels below the clamp for each of five
// available powers, taken from RF runs with the limiter's DC draw at the
// same level added back. It is quadratic through the three rail levels and
// a Hermite cubic in the RF amplitude, which falls to zero with no RF. The
// limiter's draw is fitted to a DC sweep with no RF: a divider conductance
// and a softplus clamp. Under RF the limiter clamps higher than in DC, by
// dv_rf, which a free-rail RF run at +6 dBm sets.

module leprect_core(vrect, gnd, prf);
  inout vrect, gnd;
  input prf;
  electrical vrect, gnd, prf;

  // ---------------------------------------------------------------- table axes
  parameter real v_lo  = 0.6 from (0:inf);     // V, held rail levels of the RF runs
  parameter real v_mid = 1.1 from (0:inf);     // V
  parameter real v_hi  = 1.5 from (0:inf);     // V

  // ---------------------------------------------------------------- rectifier current, A, at -6 -3 0 +3 +6 dBm
  parameter real irf_m6_lo  = 0.0;
  parameter real irf_m6_mid = 0.0;
  parameter real irf_m6_hi  = 0.0;
  parameter real irf_m3_lo  = 0.0;
  parameter real irf_m3_mid = 0.0;
  parameter real irf_m3_hi  = 0.0;
  parameter real irf_0_lo   = 0.0;
  parameter real irf_0_mid  = 0.0;
  parameter real irf_0_hi   = 0.0;
  parameter real irf_p3_lo  = 0.0;
  parameter real irf_p3_mid = 0.0;
  parameter real irf_p3_hi  = 0.0;
  parameter real irf_p6_lo  = 0.0;
  parameter real irf_p6_mid = 0.0;
  parameter real irf_p6_hi  = 0.0;

  // ---------------------------------------------------------------- limiter's DC draw
  parameter real r_quiet = 4e6  from (0:inf);  // ohm, divider and bias below the clamp
  parameter real v_knee  = 1.6  from (0:inf);  // V, where the shunt takes over
  parameter real v_soft  = 0.02 from (0:inf);  // V, width of the knee
  parameter real g_shunt = 0.01 from (0:inf);  // S, shunt conductance above the knee
  parameter real dv_rf   = 0.0  from [0:inf);  // V, rise of the knee under RF

  parameter real i_floor = 1e-7 from (0:inf);  // A, softness of the rectifier's zero

  real v, amp, s, h00, h10, h01, h11;
  real a0, a1, a2, a3, a4, a5, m0, m1, m2, m3, m4, m5;
  real i0, i1, i2, i3, i4, i5, ilo, ihi, mlo, mhi, alo, ahi;
  real irect, ilim, x, knee, lift;

  // quadratic through the three held rail levels
  analog function real rail_curve;
    input v, vl, vm, vh, il, im, ih;
    real v, vl, vm, vh, il, im, ih;
    begin
      rail_curve = il * (v - vm) * (v - vh) / ((vl - vm) * (vl - vh))
                 + im * (v - vl) * (v - vh) / ((vm - vl) * (vm - vh))
                 + ih * (v - vl) * (v - vm) / ((vh - vl) * (vh - vm));
    end
  endfunction

  analog begin
    v   = V(vrect, gnd);
    amp = pow(10.0, V(prf) / 20.0);            // RF amplitude, 1 at 0 dBm

    // amplitude grid: no RF, then -6 to +6 dBm
    a0 = 0.0;
    a1 = pow(10.0, -6.0 / 20.0);
    a2 = pow(10.0, -3.0 / 20.0);
    a3 = 1.0;
    a4 = pow(10.0, 3.0 / 20.0);
    a5 = pow(10.0, 6.0 / 20.0);

    // rectifier current at this rail for each power
    i0 = 0.0;
    i1 = rail_curve(v, v_lo, v_mid, v_hi, irf_m6_lo, irf_m6_mid, irf_m6_hi);
    i2 = rail_curve(v, v_lo, v_mid, v_hi, irf_m3_lo, irf_m3_mid, irf_m3_hi);
    i3 = rail_curve(v, v_lo, v_mid, v_hi, irf_0_lo,  irf_0_mid,  irf_0_hi);
    i4 = rail_curve(v, v_lo, v_mid, v_hi, irf_p3_lo, irf_p3_mid, irf_p3_hi);
    i5 = rail_curve(v, v_lo, v_mid, v_hi, irf_p6_lo, irf_p6_mid, irf_p6_hi);

    // slopes for the Hermite cubic, by finite differences
    m0 = (i1 - i0) / (a1 - a0);
    m1 = (i2 - i0) / (a2 - a0);
    m2 = (i3 - i1) / (a3 - a1);
    m3 = (i4 - i2) / (a4 - a2);
    m4 = (i5 - i3) / (a5 - a3);
    m5 = (i5 - i4) / (a5 - a4);

    // interval of the amplitude, straight lines beyond the grid
    if (amp < a1) begin
      alo = a0; ahi = a1; ilo = i0; ihi = i1; mlo = m0; mhi = m1;
    end else if (amp < a2) begin
      alo = a1; ahi = a2; ilo = i1; ihi = i2; mlo = m1; mhi = m2;
    end else if (amp < a3) begin
      alo = a2; ahi = a3; ilo = i2; ihi = i3; mlo = m2; mhi = m3;
    end else if (amp < a4) begin
      alo = a3; ahi = a4; ilo = i3; ihi = i4; mlo = m3; mhi = m4;
    end else begin
      alo = a4; ahi = a5; ilo = i4; ihi = i5; mlo = m4; mhi = m5;
    end

    if (amp > a5) begin
      irect = i5 + m5 * (amp - a5);
    end else begin
      s   = (amp - alo) / (ahi - alo);
      h00 = 2.0 * s * s * s - 3.0 * s * s + 1.0;
      h10 = s * s * s - 2.0 * s * s + s;
      h01 = -2.0 * s * s * s + 3.0 * s * s;
      h11 = s * s * s - s * s;
      irect = h00 * ilo + h10 * (ahi - alo) * mlo + h01 * ihi + h11 * (ahi - alo) * mhi;
    end

    // the rectifier only sources; a soft floor keeps the slope continuous
    irect = 0.5 * (irect + sqrt(irect * irect + i_floor * i_floor));

    // limiter and divider
    // the knee rises with RF present and returns to its DC level without it
    lift = dv_rf * amp * amp / (amp * amp + 0.01);
    x = (v - v_knee - lift) / v_soft;
    if (x > 0.0)
      knee = x + ln(1.0 + exp(-x));
    else
      knee = ln(1.0 + exp(x));
    ilim = v / r_quiet + g_shunt * v_soft * knee;

    I(vrect, gnd) <+ ilim - irect;
  end
endmodule
