`include "disciplines.vams"
`include "constants.vams"

// GANTA after calibration: the three-conveyor, two-capacitor biquad at the bias that the
// successive-approximation loop chooses. Continuous time only; the search is evaluated from the
// parameters, as sar_cal would end it with an ideal comparator.

module ganta(vin, lp, bp, hp, notch, ref);
  inout vin, lp, bp, hp, notch, ref;
  electrical vin, lp, bp, hp, notch, ref;
  electrical n1, n2;
  electrical ux1, ux2, ux3;
  electrical u1_notch, u1_hp, u2_n1, u2_lp, u2_hp, u3_n2, u3_bp;

  // switched-capacitor resistor
  parameter real fclk = 10e6 from (0:inf);
  parameter real csw = 7.14e-12 from (0:inf);

  // bias_dac: core copy and replica copy, (fixed + code + half/2) units
  parameter real dac_fixed = 8.4e-6 from (0:inf);
  parameter real dac_unit = 0.1e-6 from (0:inf);
  parameter real rep_fixed = 16.8e-6 from (0:inf);
  parameter real rep_unit = 0.2e-6 from (0:inf);

  // rx against bias, ln(rx/rx_ref) = -slope x + bend x^2 + skew x^3 with x = ln(i/i_ref), for each seg
  parameter real i_ref = 10e-6 from (0:inf);
  parameter real rx_ref0 = 5000 from (0:inf);
  parameter real slope0 = 0.5;
  parameter real bend0 = 0;
  parameter real skew0 = 0;
  parameter real rx_ref1 = 3700 from (0:inf);
  parameter real slope1 = 0.5;
  parameter real bend1 = 0;
  parameter real skew1 = 0;

  // the replica's rx at vd against its two dac units, the same form
  parameter real rep_ref0 = 5000 from (0:inf);
  parameter real rep_slope0 = 0.5;
  parameter real rep_bend0 = 0;
  parameter real rep_skew0 = 0;
  parameter real rep_ref1 = 3700 from (0:inf);
  parameter real rep_slope1 = 0.5;
  parameter real rep_bend1 = 0;
  parameter real rep_skew1 = 0;

  // search, or a held result when calibrate is 0
  parameter integer calibrate = 1 from [0:1];
  parameter integer seg_set = 0 from [0:1];
  parameter integer code_set = 64 from [0:127];
  parameter integer half_set = 0 from [0:1];
  parameter integer seg_code = 106 from [0:127];

  // nodes n1 and n2, every capacitance and conductance on them
  parameter real c1 = 5.55e-12 from (0:inf);
  parameter real c2 = 13.3e-12 from (0:inf);
  parameter real g1 = 0;
  parameter real g2 = 0;

  // x current against y - x, relative to its linear term (1/V, 1/V^2)
  parameter real k2 = 0;
  parameter real k3 = 0;

  // lag of each conveyor's x current, and of each output against its x current
  parameter real tau_x1 = 0 from [0:inf);
  parameter real tau_x2 = 0 from [0:inf);
  parameter real tau_x3 = 0 from [0:inf);
  parameter real tau1_notch = 0 from [0:inf);
  parameter real tau1_hp = 0 from [0:inf);
  parameter real tau2_n1 = 0 from [0:inf);
  parameter real tau2_lp = 0 from [0:inf);
  parameter real tau2_hp = 0 from [0:inf);
  parameter real tau3_n2 = 0 from [0:inf);
  parameter real tau3_bp = 0 from [0:inf);

  // mirror gain of each output against its x current
  parameter real a1_notch = 1;
  parameter real a1_hp = 1;
  parameter real a2_n1 = 1;
  parameter real a2_lp = 1;
  parameter real a2_hp = 1;
  parameter real a3_n2 = 1;
  parameter real a3_bp = 1;

  (* desc="seg chosen" *) real seg;
  (* desc="code chosen" *) real code;
  (* desc="core bias current" *) real ib;
  (* desc="conveyor rx" *) real rx;
  (* desc="replica rx at the chosen code" *) real rx_replica;
  (* desc="switched-capacitor resistance" *) real r_sc;
  (* desc="pole frequency of the node equations" *) real f0_nodes;

  real target, trial_rx;
  integer bit, word, high, s;

  analog function real law;
    input current, reference, rx_at_ref, slope, bend, skew;
    real current, reference, rx_at_ref, slope, bend, skew, x;
    begin
      x = ln(current / reference);
      law = rx_at_ref * exp(-slope * x + bend * x * x + skew * x * x * x);
    end
  endfunction

  analog function real replica_rx;
    input segment, count, i_ref, ref0, slope0, bend0, skew0, ref1, slope1, bend1, skew1, fixed, unit;
    integer segment;
    real count, i_ref, ref0, slope0, bend0, skew0, ref1, slope1, bend1, skew1, fixed, unit;
    begin
      if (segment == 0)
        replica_rx = law(fixed + unit * count, i_ref, ref0, slope0, bend0, skew0);
      else
        replica_rx = law(fixed + unit * count, i_ref, ref1, slope1, bend1, skew1);
    end
  endfunction

  // current through the x terminal for y - x = v
  analog function real conveyed;
    input v, rx, k2, k3;
    real v, rx, k2, k3;
    begin
      conveyed = v / rx * (1 + k2 * v + k3 * v * v);
    end
  endfunction

  analog begin
    r_sc = 1 / (fclk * csw);
    target = r_sc / 4;

    // seg at seg_code with the half unit on, then the code from its msb, each trial judged half a step up;
    // the comparator says 1 while the replica's rx is below target
    if (calibrate) begin
      trial_rx = replica_rx(0, seg_code + 0.5, i_ref, rep_ref0, rep_slope0, rep_bend0, rep_skew0,
                            rep_ref1, rep_slope1, rep_bend1, rep_skew1, rep_fixed, rep_unit);
      s = (trial_rx < target) ? 0 : 1;
      word = 64;
      for (bit = 6; bit >= 0; bit = bit - 1) begin
        trial_rx = replica_rx(s, word + 0.5, i_ref, rep_ref0, rep_slope0, rep_bend0, rep_skew0,
                              rep_ref1, rep_slope1, rep_bend1, rep_skew1, rep_fixed, rep_unit);
        high = (trial_rx < target) ? 1 : 0;
        if (bit > 0) begin
          if (high)
            word = word - (1 << bit) + (1 << (bit - 1));
          else
            word = word + (1 << (bit - 1));
        end else if (!high && word != 127)
          word = word + 1;
      end
      seg = s;
      code = word;
      ib = dac_fixed + dac_unit * word;
    end else begin
      seg = seg_set;
      code = code_set;
      s = seg_set;
      ib = dac_fixed + dac_unit * (code_set + 0.5 * half_set);
    end

    if (s == 0)
      rx = law(ib, i_ref, rx_ref0, slope0, bend0, skew0);
    else
      rx = law(ib, i_ref, rx_ref1, slope1, bend1, skew1);
    rx_replica = replica_rx(s, code, i_ref, rep_ref0, rep_slope0, rep_bend0, rep_skew0,
                            rep_ref1, rep_slope1, rep_bend1, rep_skew1, rep_fixed, rep_unit);
    f0_nodes = 1 / (`M_TWO_PI * rx * sqrt(c1 * c2));

    // y - x of each conveyor after its rx stage's lag: cc1 from vin to n1, cc2 from n2 to its
    // grounded x, cc3 from n1 to its grounded x
    I(ux1) <+ V(ux1) - V(vin, n1) + ddt(tau_x1 * V(ux1));
    I(ux2) <+ V(ux2) - V(n2, ref) + ddt(tau_x2 * V(ux2));
    I(ux3) <+ V(ux3) - V(n1, ref) + ddt(tau_x3 * V(ux3));

    // each mirror output after its own lag
    I(u1_notch) <+ V(u1_notch) - V(ux1) + ddt(tau1_notch * V(u1_notch));
    I(u1_hp) <+ V(u1_hp) - V(ux1) + ddt(tau1_hp * V(u1_hp));
    I(u2_n1) <+ V(u2_n1) - V(ux2) + ddt(tau2_n1 * V(u2_n1));
    I(u2_lp) <+ V(u2_lp) - V(ux2) + ddt(tau2_lp * V(u2_lp));
    I(u2_hp) <+ V(u2_hp) - V(ux2) + ddt(tau2_hp * V(u2_hp));
    I(u3_n2) <+ V(u3_n2) - V(ux3) + ddt(tau3_n2 * V(u3_n2));
    I(u3_bp) <+ V(u3_bp) - V(ux3) + ddt(tau3_bp * V(u3_bp));

    // node equations, ix = (vx - vy)/rx into each x terminal:
    // c1 dv1/dt = -ix1 - ix2 and c2 dv2/dt = ix3
    I(n1, ref) <+ -conveyed(V(ux1), rx, k2, k3);
    I(n1, ref) <+ -a2_n1 * conveyed(V(u2_n1), rx, k2, k3);
    I(n2, ref) <+ a3_n2 * conveyed(V(u3_n2), rx, k2, k3);
    I(n1, ref) <+ c1 * ddt(V(n1, ref)) + g1 * V(n1, ref);
    I(n2, ref) <+ c2 * ddt(V(n2, ref)) + g2 * V(n2, ref);

    // outputs, each current delivered into its pin's load: -ix1 to NOTCH, +ix1 and +ix2 to HP,
    // -ix2 to LP, -ix3 to BP
    I(notch, ref) <+ -a1_notch * conveyed(V(u1_notch), rx, k2, k3);
    I(hp, ref) <+ a1_hp * conveyed(V(u1_hp), rx, k2, k3) + a2_hp * conveyed(V(u2_hp), rx, k2, k3);
    I(lp, ref) <+ -a2_lp * conveyed(V(u2_lp), rx, k2, k3);
    I(bp, ref) <+ -a3_bp * conveyed(V(u3_bp), rx, k2, k3);
  end
endmodule
