// Tow-Thomas biquad K, differential half circuit, nodal analysis at s = j 2 pi f
`include "cretau_model_pkg.svh"
`timescale 1ns / 1ps

module biquad_model
  import cretau_model_pkg::*;
#(
  parameter int K = 1
) (
  input logic       band,
  input logic [6:0] c1_code,
  input logic [6:0] c2_code,
  input logic [6:0] cz_code,
  input logic [4:0] lead_code,
  input real        rc_scale
);

  localparam int ZERO_CELL = K == 3 ? CARRAY_EIGHTH : CARRAY_HALF;

  // Element values, read once
  bit  ready = 1'b0;
  real resistance [2];
  real damping [2];
  real a0;
  real fu;
  real f2;
  real b3;
  real csum;

  function automatic void prepare();
    string band_name;

    if (ready) return;
    for (int b = 0; b < 2; b++) begin
      band_name = b == 0 ? "4m" : "1m";
      resistance[b] = param($sformatf("r_q%0d_%s", K, band_name));
      damping[b] = param($sformatf("rd_q%0d_%s", K, band_name));
    end
    a0 = param($sformatf("ota_q%0d_a0", K));
    fu = param($sformatf("ota_q%0d_fu", K));
    f2 = param($sformatf("ota_q%0d_f2", K));
    b3 = param($sformatf("ota_q%0d_b3", K));
    csum = param($sformatf("csum_q%0d", K));
    ready = 1'b1;
  endfunction

  // OTA gain A(s) = a0 / ((1 + s a0 / (2 pi fu)) (1 + s / (2 pi f2)))
  function automatic complex_t ota_gain(complex_t s);
    complex_t first_pole;
    complex_t second_pole;

    first_pole = plus(real_of(1.0), scaled(s, a0 / (2.0 * PI * fu)));
    second_pole = plus(real_of(1.0), scaled(s, 1.0 / (2.0 * PI * f2)));
    return over(real_of(a0), times(first_pole, second_pole));
  endfunction

  // Array admittance Y = s C(code) / (1 + s tau)
  function automatic complex_t admittance(complex_t s, int kind, int code);
    return over(scaled(s, capacitance(kind, code)), plus(real_of(1.0), scaled(s, switch_tau(kind))));
  endfunction

  // Input-referred cubic error of an OTA at 2 fa - fb, from its output phasors at fa and fb
  function automatic complex_t cubic_error(complex_t at_fa, complex_t at_fb);
    prepare();
    return scaled(times(times(at_fa, at_fa), conjugate(at_fb)), 0.75 * b3);
  endfunction

  // Phasors {y, v1, u} for a source vs behind rs (a side), with errors e1 and e2 in series with
  // the OTA inputs: v1 = -A (e + e1), y = -A (f + e2), e = x1n - x1p, f = x2n - x2p
  function automatic vector_t solve_biquad(real frequency, complex_t vs, real rs, complex_t e1,
                                           complex_t e2);
    localparam int E = 0;
    localparam int F = 1;
    localparam int U = 2;

    complex_t s;
    complex_t a;
    complex_t y1;
    complex_t y2;
    complex_t yz;
    complex_t yl;
    complex_t yx;
    complex_t ysum;
    complex_t g_lead;
    complex_t g_damp;
    real      ga;
    real      gb;
    real      gc;
    real      gd;
    matrix_t  m;
    vector_t  b;
    vector_t  x;
    vector_t  result;

    prepare();
    s = complex_of(0.0, 2.0 * PI * frequency);
    a = ota_gain(s);
    ga = 1.0 / (resistance[band] * rc_scale);
    gb = ga;
    gc = ga;
    gd = 1.0 / (damping[band] * rc_scale);
    y1 = admittance(s, CARRAY, c1_code);
    y2 = admittance(s, CARRAY, c2_code);
    yz = admittance(s, ZERO_CELL, cz_code);
    yl = admittance(s, CARRAY_LEAD, lead_code);
    yx = admittance(s, CARRAY_CROSS, lead_code);
    ysum = scaled(s, csum);
    g_lead = plus(real_of(gb), yl);
    g_damp = plus(real_of(gd), y2);

    // summing node 1: (u - e) gc + (y - e) ga + y1 (v1 - e) + yx (-u - e) - s csum e = 0
    m[0][E] = negate(plus(plus(real_of(gc + ga), times(y1, plus(real_of(1.0), a))), plus(yx, ysum)));
    m[0][F] = scaled(a, -ga);
    m[0][U] = minus(real_of(gc), yx);
    b[0] = plus(scaled(times(a, e2), ga), times(times(y1, a), e1));

    // summing node 2: (-v1 - f) (gb + yl) + (y - f) (gd + y2) + yz (u - f) - s csum f = 0
    m[1][E] = times(g_lead, a);
    m[1][F] = negate(plus(plus(g_lead, times(g_damp, plus(real_of(1.0), a))), plus(yz, ysum)));
    m[1][U] = yz;
    b[1] = minus(times(times(g_damp, a), e2), times(times(g_lead, a), e1));

    // input: u = vs - rs ((u - e) gc + yz (u - f) + yx (u + e))
    m[2][E] = scaled(minus(yx, real_of(gc)), rs);
    m[2][F] = scaled(yz, -rs);
    m[2][U] = plus(real_of(1.0), scaled(plus(real_of(gc), plus(yz, yx)), rs));
    b[2] = vs;

    x = solve_linear(m, b);
    result[AT_INPUT] = x[U];
    result[AT_FIRST] = negate(times(a, plus(x[E], e1)));
    result[AT_SECOND] = negate(times(a, plus(x[F], e2)));
    return result;
  endfunction

endmodule
