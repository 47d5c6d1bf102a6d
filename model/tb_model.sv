// Cretau model: one calibration from reset, figures in both bands
`include "cretau_model_pkg.svh"
`timescale 1ns / 1ps

module tb_model;
  import cretau_model_pkg::*;

  localparam real PERIOD = 31.25;
  localparam real RELEASE_NS = 1000.3;
  localparam real TIMEOUT_NS = 100000.0;
  localparam real TONE1_HZ = 1.9e6;
  localparam real TONE2_HZ = 2.1e6;
  localparam real TONE_V = 0.125;

  logic            clk = 1'b0;
  logic            rst_n;
  logic            band = 1'b0;
  real             vref;
  real             rc_scale = 1.0;
  logic            cal_done;
  logic            cal_fail;
  logic [8:0]      count;
  logic [2:0][6:0] c1_code;
  logic [2:0][6:0] c2_code;
  logic [2:0][6:0] cz_code;
  logic [2:0][4:0] lead_code;
  real             fc_hz;
  real             ripple_db;
  real             atten_db;

  cretau_model dut (
    .clk, .rst_n, .band, .vref, .rc_scale, .cal_done, .cal_fail, .count, .c1_code, .c2_code,
    .cz_code, .lead_code, .fc_hz, .ripple_db, .atten_db
  );

  always #(PERIOD / 2) clk = ~clk;

  function automatic real error_pct(real fc, logic applied_band);
    real programmed;

    programmed = applied_band ? 1.0e6 : 4.0e6;
    return 100.0 * (fc > programmed ? fc - programmed : programmed - fc) / programmed;
  endfunction

  task automatic print_codes(string band_name);
    for (int k = 0; k < 3; k++) begin
      $display("code_%s_q%0dc1 = %0d", band_name, k + 1, c1_code[k]);
      $display("code_%s_q%0dc2 = %0d", band_name, k + 1, c2_code[k]);
      $display("code_%s_q%0dcz = %0d", band_name, k + 1, cz_code[k]);
      $display("code_%s_q%0dld = %0d", band_name, k + 1, lead_code[k]);
    end
  endtask

  real     fc_uncal [2];
  real     fc_cal [2];
  real     ripple [2];
  real     atten_4m;
  real     im3;
  realtime released_at;

  initial begin
    vref = param("vref");
    rst_n = 1'b0;

    // Nominal codes, held while in reset
    for (int b = 0; b < 2; b++) begin
      band = 1'(b);
      #1;
      fc_uncal[b] = fc_hz;
    end
    band = 1'b0;

    // One calibration
    #(RELEASE_NS - $realtime);
    rst_n = 1'b1;
    released_at = $realtime;
    fork
      wait (cal_done === 1'b1);
      begin
        #(TIMEOUT_NS);
        $fatal(1, "no cal_done within %0.0f ns", TIMEOUT_NS);
      end
    join_any
    disable fork;

    $display("count = %0d", count);
    $display("cal_fail = %0d", cal_fail);
    $display("done_us = %.4f", ($realtime - released_at) / 1000.0);

    // Written codes
    for (int b = 0; b < 2; b++) begin
      band = 1'(b);
      #1;
      print_codes(b == 0 ? "4m" : "1m");
      fc_cal[b] = fc_hz;
      ripple[b] = ripple_db;
      if (b == 0) begin
        atten_4m = atten_db;
        im3 = dut.filter.im3_dbc(TONE1_HZ, TONE2_HZ, TONE_V);
      end
    end

    $display("fc_4m_hz = %.6g", fc_cal[0]);
    $display("fc_1m_hz = %.6g", fc_cal[1]);
    $display("error_4m_pct = %.4f", error_pct(fc_cal[0], 1'b0));
    $display("error_1m_pct = %.4f", error_pct(fc_cal[1], 1'b1));
    $display("ripple_4m_db = %.4f", ripple[0]);
    $display("ripple_1m_db = %.4f", ripple[1]);
    $display("atten_4m_db = %.3f", atten_4m);
    $display("fc_uncal_4m_hz = %.6g", fc_uncal[0]);
    $display("fc_uncal_1m_hz = %.6g", fc_uncal[1]);
    $display("error_uncal_4m_pct = %.4f", error_pct(fc_uncal[0], 1'b0));
    $display("error_uncal_1m_pct = %.4f", error_pct(fc_uncal[1], 1'b1));
    $display("im3_dbc = %.3f", im3);
    $finish;
  end

endmodule
