`timescale 1ns/1ps

// Alcyra channel model

// Charge at each virtual ground, per side, one phase at a time. Every OTA has the outputs
// VCM +- A*(VGN - VGP)/2 with an ideal common mode, and ends each phase short of its final value by
// the shortfall that the block runs gave for that step.
module alcyra_model;

  localparam real VCMI = 0.5;

  // Capacitors in F, gains, phase lengths in ns
  real vcm = 0.8;
  real cd, cdamp, cint1, cp1;
  real cin, cfb, ca, cp2;
  real cc, cq, cb, cp3;
  real gain1, gain2, gain3;
  real period = 195.3125, phase1 = 90.0, phase2 = 90.0;

  // Settling tables: shortfall in V at the nominal phase end against step size, and the time
  // constant of the last part of the settling, for each OTA and phase (int, hold)
  real step [3][2][4];
  real error [3][2][4];
  real tau [3][2];

  // What OTA3's mean over p1 lacks of its settled level, in V, at the steps of its integrating table
  real lag [4];

  // Island charges on Cint1, CA and CB with their virtual grounds, both sides
  real q1p, q1n, q2p, q2n, q3p, q3n;
  real v1, v2, v3;

  // Charges the switched capacitors bring to the next phase
  real dac_ap, dac_an, damp_bp, damp_bn, in_topp, in_topn, in_bottom, cq_topp, cq_topn, cq_bottom;

  // Sampled outputs and the last solution of a phase
  real v1_sample, v2_sample, v3_sample;
  real sol_vgp, sol_vgn, sol_node, sol_v;

  // Solve the islands of one phase. Capacitors: c_int to the own output, c_par to ground, c_fix to
  // the plate voltages up and un, c_float to a floating node that joins both sides' plates with the
  // charge q_float. free = 1 lets the output follow the gain, free = 0 holds it at v_out.
  task automatic islands(input real qp, input real qn, input real c_int, input real c_par, input real gain,
                         input real c_fix, input real up, input real un, input real c_float, input real q_float,
                         input bit free, input real v_out);
    real total, k, a00, a01, a11, yp, yn, det, bp, bn;
    total = c_int + c_par + c_fix + c_float;
    k = free ? c_int * gain / 2.0 : 0.0;
    a00 = total + k;
    a01 = -k;
    a11 = total + k;
    yp = qp + c_fix * up + c_int * (free ? vcm : vcm + v_out / 2.0);
    yn = qn + c_fix * un + c_int * (free ? vcm : vcm - v_out / 2.0);

    // Eliminate the floating node: node = (q_float + c_float*(vgp + vgn)) / (2*c_float)
    if (c_float > 0.0) begin
      a00 = a00 - c_float / 2.0;
      a01 = a01 - c_float / 2.0;
      a11 = a11 - c_float / 2.0;
      yp = yp + q_float / 2.0;
      yn = yn + q_float / 2.0;
    end
    det = a00 * a11 - a01 * a01;
    sol_vgp = (yp * a11 - a01 * yn) / det;
    sol_vgn = (a00 * yn - a01 * yp) / det;
    sol_node = (c_float > 0.0) ? (q_float + c_float * (sol_vgp + sol_vgn)) / (2.0 * c_float) : 0.0;
    sol_v = free ? gain * (sol_vgn - sol_vgp) : v_out;
  endtask

  // Shortfall in V of OTA n in phase p (0 integrating, 1 holding) for a step, at phase length t
  // against the nominal one: the table from the block runs, zero at zero step, proportional
  // beyond the largest step
  function automatic real shortfall(input int n, input int p, input real size, input real t, input real nominal);
    real e, x;
    x = (size < 0.0) ? -size : size;
    if (x <= step[n][p][0]) e = error[n][p][0] * x / step[n][p][0];
    else e = error[n][p][3] * x / step[n][p][3];
    for (int j = 0; j < 3; j++)
      if (x > step[n][p][j] && x <= step[n][p][j + 1])
        e = error[n][p][j] + (error[n][p][j + 1] - error[n][p][j]) * (x - step[n][p][j])
            / (step[n][p][j + 1] - step[n][p][j]);
    e = e * $exp(-(t - nominal) / tau[n][p]);
    return (size < 0.0) ? -e : e;
  endfunction

  // Deficit of OTA3's mean over p1 for a step, from its table, zero at zero step
  function automatic real deficit(input real size);
    real d, x;
    x = (size < 0.0) ? -size : size;
    if (x <= step[2][0][0]) d = lag[0] * x / step[2][0][0];
    else d = lag[3] * x / step[2][0][3];
    for (int j = 0; j < 3; j++)
      if (x > step[2][0][j] && x <= step[2][0][j + 1])
        d = lag[j] + (lag[j + 1] - lag[j]) * (x - step[2][0][j]) / (step[2][0][j + 1] - step[2][0][j]);
    return (size < 0.0) ? -d : d;
  endfunction

  // Island charge of one side
  function automatic real island(input real c_int, input real c_par, input real vg, input real vo);
    return c_int * (vg - vo) + c_par * vg;
  endfunction

  // Start at rest, every node at its common mode
  task automatic start();
    q1p = island(cint1, cp1, VCMI, vcm);
    q1n = q1p;
    q2p = island(ca, cp2, VCMI, vcm);
    q2n = q2p;
    q3p = island(cb, cp3, VCMI, vcm);
    q3n = q3p;
    cq_topp = cq * (VCMI - vcm);
    cq_topn = cq_topp;
    cq_bottom = 2.0 * cq * (vcm - VCMI);
    v1 = 0.0;
    v2 = 0.0;
    v3 = 0.0;
  endtask

  // One clock cycle, p1 then p2. packet is VA_P - VA_N of the DAC plates (+-1.2 V for a bit), t1
  // and t2 the lengths of p1 and p2 in ns. Returns the per-cycle mean of the differential pins.
  task automatic cycle(input real packet, input real t1, input real t2, output real pin_mean);
    real v_start, v_final, e, cc_top;

    // p1: OTA1 holds, sampled by Cdamp (opposite output) and Cin
    islands(q1p, q1n, cint1, cp1, gain1, 0.0, 0.0, 0.0, 0.0, 0.0, 1'b1, 0.0);
    v1 = sol_v;
    v1_sample = v1 - shortfall(0, 1, v1, t1, phase1);
    dac_ap = cd * (packet / 2.0 + vcm - VCMI);
    dac_an = cd * (-packet / 2.0 + vcm - VCMI);
    damp_bp = cdamp * (VCMI - (vcm - v1_sample / 2.0));
    damp_bn = cdamp * (VCMI - (vcm + v1_sample / 2.0));
    in_topp = cin * (VCMI - (vcm + v1_sample / 2.0));
    in_topn = cin * (VCMI - (vcm - v1_sample / 2.0));
    in_bottom = -(in_topp + in_topn);

    // p1: OTA2 holds, sampled by Cc (opposite output)
    islands(q2p, q2n, ca, cp2, gain2, 0.0, 0.0, 0.0, 0.0, 0.0, 1'b1, 0.0);
    v2 = sol_v;
    v2_sample = v2 - shortfall(1, 1, v2, t1, phase1);

    // p1: OTA3 integrates Cc from OTA2 and Cq from its shorted bottom plates
    cc_top = cc * (VCMI - vcm);
    v_start = v3;
    islands(q3p + cc_top + cq_topp, q3n + cc_top + cq_topn, cb, cp3, gain3,
            cc, vcm - v2_sample / 2.0, vcm + v2_sample / 2.0, cq, cq_bottom, 1'b1, 0.0);
    v_final = sol_v;
    v3 = v_final - shortfall(2, 0, v_final - v_start, t1, phase1);
    islands(q3p + cc_top + cq_topp, q3n + cc_top + cq_topn, cb, cp3, gain3,
            cc, vcm - v2_sample / 2.0, vcm + v2_sample / 2.0, cq, cq_bottom, 1'b0, v3);
    q3p = island(cb, cp3, sol_vgp, vcm + v3 / 2.0);
    q3n = island(cb, cp3, sol_vgn, vcm - v3 / 2.0);

    // Pins follow OTA3 through p1 and hold its last value; the mean over p1 lacks the block runs'
    // deficit, which a longer phase spreads thinner
    pin_mean = (t1 * (v_final - deficit(v_final - v_start) * phase1 / t1) + (period - t1) * v3) / period;

    // p2: OTA3 holds, sampled by Cq (opposite output) and Cfb
    islands(q3p, q3n, cb, cp3, gain3, 0.0, 0.0, 0.0, 0.0, 0.0, 1'b1, 0.0);
    v3 = sol_v;
    v3_sample = v3 - shortfall(2, 1, v3, t2, phase2);
    cq_topp = cq * (VCMI - (vcm - v3_sample / 2.0));
    cq_topn = cq * (VCMI - (vcm + v3_sample / 2.0));
    cq_bottom = -(cq_topp + cq_topn);

    // p2: OTA1 integrates Cd from the shorted DAC plates and Cdamp from VCM
    v_start = v1;
    islands(q1p - dac_ap + damp_bp, q1n - dac_an + damp_bn, cint1, cp1, gain1,
            cdamp, vcm, vcm, cd, dac_ap + dac_an, 1'b1, 0.0);
    v_final = sol_v;
    v1 = v_final - shortfall(0, 0, v_final - v_start, t2, phase2);
    islands(q1p - dac_ap + damp_bp, q1n - dac_an + damp_bn, cint1, cp1, gain1,
            cdamp, vcm, vcm, cd, dac_ap + dac_an, 1'b0, v1);
    q1p = island(cint1, cp1, sol_vgp, vcm + v1 / 2.0);
    q1n = island(cint1, cp1, sol_vgn, vcm - v1 / 2.0);

    // p2: OTA2 integrates Cin from its shorted bottom plates and Cfb from OTA3's held output
    v_start = v2;
    islands(q2p + in_topp + cfb * (VCMI - vcm), q2n + in_topn + cfb * (VCMI - vcm), ca, cp2, gain2,
            cfb, vcm + v3_sample / 2.0, vcm - v3_sample / 2.0, cin, in_bottom, 1'b1, 0.0);
    v_final = sol_v;
    v2 = v_final - shortfall(1, 0, v_final - v_start, t2, phase2);
    islands(q2p + in_topp + cfb * (VCMI - vcm), q2n + in_topn + cfb * (VCMI - vcm), ca, cp2, gain2,
            cfb, vcm + v3_sample / 2.0, vcm - v3_sample / 2.0, cin, in_bottom, 1'b0, v2);
    q2p = island(ca, cp2, sol_vgp, vcm + v2 / 2.0);
    q2n = island(ca, cp2, sol_vgn, vcm - v2 / 2.0);
  endtask

endmodule
