// Cretau filter: three biquads in cascade, output crossed for a gain of +1
`include "cretau_model_pkg.svh"
`timescale 1ns / 1ps

module filter_model
  import cretau_model_pkg::*;
(
  input  logic            band,
  input  logic [2:0][6:0] c1_code,
  input  logic [2:0][6:0] c2_code,
  input  logic [2:0][6:0] cz_code,
  input  logic [2:0][4:0] lead_code,
  input  real             rc_scale,
  output real             fc_hz,
  output real             ripple_db,
  output real             atten_db
);

  localparam real CUTOFF_STEP = 1.05;
  localparam real CUTOFF_LIMIT = 1000.0;
  localparam int  RIPPLE_POINTS = 120;

  biquad_model #(.K(1)) q1 (
    .band, .c1_code(c1_code[0]), .c2_code(c2_code[0]), .cz_code(cz_code[0]),
    .lead_code(lead_code[0]), .rc_scale
  );
  biquad_model #(.K(2)) q2 (
    .band, .c1_code(c1_code[1]), .c2_code(c2_code[1]), .cz_code(cz_code[1]),
    .lead_code(lead_code[1]), .rc_scale
  );
  biquad_model #(.K(3)) q3 (
    .band, .c1_code(c1_code[2]), .c2_code(c2_code[2]), .cz_code(cz_code[2]),
    .lead_code(lead_code[2]), .rc_scale
  );

  function automatic real programmed_hz();
    return band ? 1.0e6 : 4.0e6;
  endfunction

  // One biquad; only the first sees the source resistance
  function automatic vector_t stage(int k, real frequency, complex_t vs, complex_t e1, complex_t e2);
    case (k)
      1:       return q1.solve_biquad(frequency, vs, param("rs"), e1, e2);
      2:       return q2.solve_biquad(frequency, vs, 0.0, e1, e2);
      default: return q3.solve_biquad(frequency, vs, 0.0, e1, e2);
    endcase
  endfunction

  function automatic complex_t cubic_error(int k, complex_t at_fa, complex_t at_fb);
    case (k)
      1:       return q1.cubic_error(at_fa, at_fb);
      2:       return q2.cubic_error(at_fa, at_fb);
      default: return q3.cubic_error(at_fa, at_fb);
    endcase
  endfunction

  // Filter output for a source vs, with OTA errors e1 and e2 in biquad `injected` (0 for none)
  function automatic complex_t output_phasor(real frequency, complex_t vs, int injected, complex_t e1,
                                             complex_t e2);
    complex_t drive;
    vector_t  phasors;

    drive = vs;
    for (int k = 1; k <= 3; k++) begin
      if (k == injected) phasors = stage(k, frequency, drive, e1, e2);
      else phasors = stage(k, frequency, drive, real_of(0.0), real_of(0.0));
      drive = phasors[AT_SECOND];
    end
    return negate(drive);
  endfunction

  // Output phasor of OTA j (1 or 2) of biquad k for a source vs
  function automatic complex_t ota_phasor(real frequency, complex_t vs, int k, int j);
    complex_t drive;
    vector_t  phasors;

    drive = vs;
    for (int stage_index = 1; stage_index <= k; stage_index++) begin
      phasors = stage(stage_index, frequency, drive, real_of(0.0), real_of(0.0));
      drive = phasors[AT_SECOND];
    end
    return j == 1 ? phasors[AT_FIRST] : phasors[AT_SECOND];
  endfunction

  function automatic complex_t response(real frequency);
    return output_phasor(frequency, real_of(1.0), 0, real_of(0.0), real_of(0.0));
  endfunction

  function automatic real gain_db(real frequency);
    return 20.0 * $log10(magnitude(response(frequency)));
  endfunction

  // First falling crossing of reference - 3 dB above f_reference, bisected in log frequency
  function automatic real cutoff(real f_reference);
    real level;
    real low;
    real high;
    real middle;

    level = gain_db(f_reference) - 3.0;
    low = f_reference;
    high = f_reference * CUTOFF_STEP;
    while (gain_db(high) >= level) begin
      low = high;
      high = high * CUTOFF_STEP;
      if (high > CUTOFF_LIMIT * programmed_hz()) $fatal(1, "no -3 dB point below %g Hz", high);
    end
    while (high / low > 1.0 + 1.0e-7) begin
      middle = $sqrt(low * high);
      if (gain_db(middle) >= level) low = middle;
      else high = middle;
    end
    return $sqrt(low * high);
  endfunction

  // Max minus min gain over [low, high], log spaced
  function automatic real ripple(real low, real high);
    real gain;
    real top;
    real bottom;

    top = gain_db(low);
    bottom = top;
    for (int i = 1; i <= RIPPLE_POINTS; i++) begin
      gain = gain_db(low * $pow(high / low, real'(i) / RIPPLE_POINTS));
      if (gain > top) top = gain;
      if (gain < bottom) bottom = gain;
    end
    return top - bottom;
  endfunction

  // Third-order intermodulation from the OTAs' cubic terms only: each OTA's product at 2 f1 - f2 and
  // 2 f2 - f1, from its linear tones, is injected at its input and carried to the output. Worse
  // product against the weaker output tone, floored at -300 dBc so that b3 = 0 still gives a number.
  function automatic real im3_dbc(real f1, real f2, real amplitude);
    complex_t tone1;
    complex_t tone2;
    complex_t error_low;
    complex_t error_high;
    complex_t low;
    complex_t high;
    real      weaker;
    real      worse;

    low = real_of(0.0);
    high = real_of(0.0);
    for (int k = 1; k <= 3; k++)
      for (int j = 1; j <= 2; j++) begin
        tone1 = ota_phasor(f1, real_of(amplitude), k, j);
        tone2 = ota_phasor(f2, real_of(amplitude), k, j);
        error_low = cubic_error(k, tone1, tone2);
        error_high = cubic_error(k, tone2, tone1);
        if (j == 1) begin
          low = plus(low, output_phasor(2.0 * f1 - f2, real_of(0.0), k, error_low, real_of(0.0)));
          high = plus(high, output_phasor(2.0 * f2 - f1, real_of(0.0), k, error_high, real_of(0.0)));
        end else begin
          low = plus(low, output_phasor(2.0 * f1 - f2, real_of(0.0), k, real_of(0.0), error_low));
          high = plus(high, output_phasor(2.0 * f2 - f1, real_of(0.0), k, real_of(0.0), error_high));
        end
      end

    weaker = amplitude * (magnitude(response(f1)) < magnitude(response(f2)) ? magnitude(response(f1))
                                                                             : magnitude(response(f2)));
    worse = magnitude(low) > magnitude(high) ? magnitude(low) : magnitude(high);
    if (worse < 1.0e-15 * weaker) worse = 1.0e-15 * weaker;
    return 20.0 * $log10(worse / weaker);
  endfunction

  // Figures for the applied band and codes
  real f_programmed;
  real reference_db;

  // A band change moves the controller's codes in the same time step, and an event that comes while
  // the figures are being worked out would be lost, so a change only marks them stale and they are
  // worked out once, 1 ps later, from the inputs as they are then.
  logic stale = 1'b0;

  // A bench that needs the figures only now and then holds them, since working them out takes about
  // 0.3 s of simulator time; they are worked out again when the hold is released.
  bit hold = 1'b0;

  always @(band, c1_code, c2_code, cz_code, lead_code, rc_scale, hold) stale = 1'b1;

  // Icarus 13 misreads $isunknown of a concatenation of ports: copy first
  logic [78:0] inputs;

  always @(posedge stale) begin
    #0.001;
    stale = 1'b0;
    inputs = {band, c1_code, c2_code, cz_code, lead_code};
    if (!hold && !$isunknown(inputs)) begin
      f_programmed = programmed_hz();
      reference_db = gain_db(0.025 * f_programmed);
      fc_hz = cutoff(0.025 * f_programmed);
      ripple_db = ripple(0.025 * f_programmed, 0.9 * fc_hz);
      atten_db = reference_db - gain_db(1.3125 * fc_hz);
    end
  end

endmodule
