// cretau_ctrl for ngspice d_cosim under Icarus
//
// ngspice's Icarus shim keeps each port in one 32-bit word and hangs on a wider
// port, so the outputs come as five vectors. d_cosim takes the ports in the order
// below, each most significant bit first, as one list of 4 inputs and 91 outputs.
//
// | List   | Node  | Port, bits         | Signal                       |
// |--------|-------|--------------------|------------------------------|
// | input  | 0     | ctrl_in[3]         | clk                          |
// |        | 1     | ctrl_in[2]         | rst_n                        |
// |        | 2     | ctrl_in[1]         | cmp                          |
// |        | 3     | ctrl_in[0]         | band                         |
// | output | 0     | status_out[12]     | cal_en                       |
// |        | 1     | status_out[11]     | cal_rst                      |
// |        | 2     | status_out[10]     | cal_done                     |
// |        | 3     | status_out[9]      | cal_fail                     |
// |        | 4-12  | status_out[8:0]    | count[8:0]                   |
// |        | 13-33 | c1_out[20:0]       | c1_code, biquad 1, 2, 3      |
// |        | 34-54 | c2_out[20:0]       | c2_code, biquad 1, 2, 3      |
// |        | 55-75 | cz_out[20:0]       | cz_code, biquad 1, 2, 3      |
// |        | 76-90 | lead_out[14:0]     | lead_code, biquad 1, 2, 3    |
//
// Each code is most significant bit first: c1_code of biquad 1 is c1_out[20:14]
// (output nodes 13 to 19), lead_code of biquad 3 is lead_out[4:0] (nodes 86 to 90).
//
// The benches bring the 32 MHz clock in as a triangle whose corners are the edges, so
// that ngspice steps onto each edge once; its bridge gives 1 at the peak, 0 at the
// trough and unknown in between, and the clock below holds its level through the
// unknown. The count is shown once cal_done is set: a live count would move the
// analog nodes of its bridge every cycle.
`include "cretau_codes.svh"
`timescale 1ns / 1ps

module cretau_ctrl_cosim (
  input  logic [3:0]  ctrl_in,
  output logic [12:0] status_out,
  output logic [20:0] c1_out,
  output logic [20:0] c2_out,
  output logic [20:0] cz_out,
  output logic [14:0] lead_out
);

  logic            clk = 1'b0;
  logic            cal_en, cal_rst, cal_done, cal_fail;
  logic [8:0]      count;
  logic [2:0][6:0] c1_code, c2_code, cz_code;
  logic [2:0][4:0] lead_code;

  // clock edge at each known level, held through unknown
  always @(ctrl_in[3])
    if (ctrl_in[3] === 1'b1) clk = 1'b1;
    else if (ctrl_in[3] === 1'b0) clk = 1'b0;

  cretau_ctrl ctrl (
    .clk,
    .rst_n(ctrl_in[2]),
    .cmp(ctrl_in[1]),
    .band(ctrl_in[0]),
    .cal_en,
    .cal_rst,
    .cal_done,
    .cal_fail,
    .count,
    .c1_code,
    .c2_code,
    .cz_code,
    .lead_code
  );

  assign status_out = {cal_en, cal_rst, cal_done, cal_fail, cal_done ? count : 9'd0};
  assign c1_out = {c1_code[0], c1_code[1], c1_code[2]};
  assign c2_out = {c2_code[0], c2_code[1], c2_code[2]};
  assign cz_out = {cz_code[0], cz_code[1], cz_code[2]};
  assign lead_out = {lead_code[0], lead_code[1], lead_code[2]};

endmodule
