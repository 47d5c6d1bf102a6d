// Cretau: the RTL controller between the front-end and filter models
`timescale 1ns / 1ps

module cretau_model (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            band,
  input  real             vref,
  input  real             rc_scale,
  output logic            cal_done,
  output logic            cal_fail,
  output logic [8:0]      count,
  output logic [2:0][6:0] c1_code,
  output logic [2:0][6:0] c2_code,
  output logic [2:0][6:0] cz_code,
  output logic [2:0][4:0] lead_code,
  output real             fc_hz,
  output real             ripple_db,
  output real             atten_db
);

  logic cmp;
  logic cal_en;
  logic cal_rst;

  cretau_ctrl controller (
    .clk, .rst_n, .cmp, .band, .cal_en, .cal_rst, .cal_done, .cal_fail, .count,
    .c1_code, .c2_code, .cz_code, .lead_code
  );

  calfe_model front_end (.vref, .cal_en, .cal_rst, .rc_scale, .cmp);

  filter_model filter (
    .band, .c1_code, .c2_code, .cz_code, .lead_code, .rc_scale, .fc_hz, .ripple_db, .atten_db
  );

endmodule
