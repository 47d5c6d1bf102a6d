// Filter model at forced codes: figures, one frequency, or one array over its codes
`include "cretau_model_pkg.svh"
`include "cretau_codes.svh"
`timescale 1ns / 1ps

module tb_filter;
  import cretau_model_pkg::*;
  import cretau_codes::*;

  localparam real TONE_V = 0.125;
  localparam int  ARRAYS = 4;

  logic            band = 1'b0;
  logic [2:0][6:0] c1_code;
  logic [2:0][6:0] c2_code;
  logic [2:0][6:0] cz_code;
  logic [2:0][4:0] lead_code;
  real             rc_scale = 1.0;
  real             fc_hz;
  real             ripple_db;
  real             atten_db;

  filter_model filter (.band, .c1_code, .c2_code, .cz_code, .lead_code, .rc_scale, .fc_hz, .ripple_db,
                       .atten_db);

  function automatic string array_name(int k, int array);
    string suffix [ARRAYS];

    suffix = '{"c1", "c2", "cz", "ld"};
    return $sformatf("q%0d%s", k + 1, suffix[array]);
  endfunction

  function automatic int array_max(int array);
    return array == 3 ? 31 : 127;
  endfunction

  function automatic int array_kind(int k, int array);
    case (array)
      0, 1:    return CARRAY;
      2:       return k == 2 ? CARRAY_EIGHTH : CARRAY_HALF;
      default: return CARRAY_LEAD;
    endcase
  endfunction

  task automatic set_code(int k, int array, int code);
    case (array)
      0:       c1_code[k] = 7'(code);
      1:       c2_code[k] = 7'(code);
      2:       cz_code[k] = 7'(code);
      default: lead_code[k] = 5'(code);
    endcase
  endtask

  // Nominal code as the controller rounds it
  function automatic int nominal(int k, int array);
    int eighths;

    eighths = NOMINAL_TABLE[(band * 12 + array * 3 + k) * ENTRY_BITS +: ENTRY_BITS];
    return (eighths + 4) / 8;
  endfunction

  function automatic real number_plusarg(string name, real default_value);
    string text;
    string rest;
    real   value;

    if (!$value$plusargs({name, "=%s"}, text)) return default_value;
    if ($sscanf(text, "%g%s", value, rest) != 1) $fatal(1, "+%s=%s is not a number", name, text);
    return value;
  endfunction

  real      band_value;
  real      frequency;
  real      code_value;
  int       code;
  string    sweep;
  vector_t  phasors;
  complex_t gain;

  initial begin
    band_value = number_plusarg("band", 0.0);
    if (band_value != 0.0 && band_value != 1.0) $fatal(1, "+band=%g is neither 0 nor 1", band_value);
    band = band_value == 1.0;
    rc_scale = number_plusarg("rc_scale", 1.0);

    // Codes, nominal unless forced
    for (int k = 0; k < 3; k++)
      for (int array = 0; array < ARRAYS; array++) begin
        code_value = number_plusarg(array_name(k, array), nominal(k, array));
        code = int'(code_value);
        if (code_value != code || code < 0 || code > array_max(array))
          $fatal(1, "+%s=%g is not a code of its array", array_name(k, array), code_value);
        set_code(k, array, code);
      end
    #1;

    if ($value$plusargs("sweep=%s", sweep)) begin
      for (int k = 0; k < 3; k++)
        for (int array = 0; array < ARRAYS; array++)
          if (array_name(k, array) == sweep) begin
            $display("nominal = %0d", nominal(k, array));
            for (int step = 0; step <= array_max(array); step++) begin
              set_code(k, array, step);
              #1;
              $display("point = %0d %.9g %.8g", step, capacitance(array_kind(k, array), step), fc_hz);
            end
            $finish;
          end
      $fatal(1, "+sweep=%s names no array", sweep);
    end

    if ($test$plusargs("frequency=")) begin
      frequency = number_plusarg("frequency", 0.0);
      gain = filter.response(frequency);
      $display("gain_db = %.6f", filter.gain_db(frequency));
      $display("response_re = %.9g", re(gain));
      $display("response_im = %.9g", im(gain));
      for (int k = 1; k <= 3; k++) begin
        phasors = filter.stage(k, frequency, real_of(1.0), real_of(0.0), real_of(0.0));
        gain = over(phasors[AT_SECOND], phasors[AT_INPUT]);
        $display("biquad%0d_re = %.9g", k, re(gain));
        $display("biquad%0d_im = %.9g", k, im(gain));
      end
      $finish;
    end

    $display("fc_hz = %.8g", fc_hz);
    $display("ripple_db = %.5f", ripple_db);
    $display("atten_db = %.4f", atten_db);
    $display("im3_dbc = %.4f", filter.im3_dbc(number_plusarg("tone1_hz", 1.9e6),
                                              number_plusarg("tone2_hz", 2.1e6), TONE_V));
    $finish;
  end

endmodule
