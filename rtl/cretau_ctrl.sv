// The calibration controller times one RC ramp of the front end in periods of the 32 MHz clock and scales
// every capacitor code of both bands by that count. After reset it holds the ramp in reset for 384 cycles with
// the front end on, counts from the ramp's release until the comparator trips, turns the front end off, and a
// restoring divider then sets each code to round(N0 x 200 / (Nt + 0.5)) from its nominal N0 in eighths and the
// count Nt. The new codes reach the arrays 4 cycles before cal_done.
// cal_fail is set when the count falls outside 150..265, the comparator never trips within 320 periods, or a
// code falls outside its array, and the nominal codes then stay in use. band picks the stored or nominal set of
// its band combinationally, so it needs no clock after calibration.
`include "cretau_codes.svh"
`timescale 1ns / 1ps

module cretau_ctrl
  import cretau_codes::*;
#(
  parameter logic [TABLE_BITS - 1:0] NOMINAL = NOMINAL_TABLE
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            cmp,
  input  logic            band,
  output logic            cal_en,
  output logic            cal_rst,
  output logic            cal_done,
  output logic            cal_fail,
  output logic [8:0]      count,
  output logic [2:0][6:0] c1_code,
  output logic [2:0][6:0] c2_code,
  output logic [2:0][6:0] cz_code,
  output logic [2:0][4:0] lead_code
);

  localparam int PER_BAND = 12;
  localparam int LEAD_FIRST = 9;
  localparam logic [8:0] STARTUP_CYCLES = 9'd320;
  localparam logic [8:0] SETTLE_CYCLES = 9'd64;
  localparam logic [8:0] COUNT_STOP = 9'd320;
  localparam logic [8:0] SYNC_LATENCY = 9'd2;
  localparam logic [8:0] COUNT_MIN = 9'd150;
  localparam logic [8:0] COUNT_MAX = 9'd265;
  localparam logic [3:0] LAST_STEP = 4'd8;
  localparam logic [3:0] CODE_SETTLE_LAST = 4'd3;

  typedef enum logic [2:0] {STARTUP, SETTLE, RAMP, DIVIDE, CODE_SETTLE, DONE} state_t;

  function automatic logic [ENTRY_BITS - 1:0] nominal_eighths(int entry);
    return NOMINAL[entry * ENTRY_BITS +: ENTRY_BITS];
  endfunction

  function automatic logic [6:0] nominal_code(int entry);
    logic [ENTRY_BITS:0] sum;
    sum = {1'b0, nominal_eighths(entry)} + 4;
    return sum[9:3];
  endfunction

  function automatic logic [16:0] scaled_nominal(logic [4:0] entry);
    logic [16:0] value;
    value = '0;
    for (int i = 0; i < ENTRIES; i++)
      if (entry == i) value = 17'(nominal_eighths(i)) * 17'd100;
    return value;
  endfunction

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Comparator synchroniser
  logic [1:0] cmp_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cmp_sync <= '0;
    else          cmp_sync <= {cmp_sync[0], cmp};

  // Divider datapath
  state_t      state;
  logic [4:0]  entry;
  logic [3:0]  step;
  logic [10:0] partial;
  logic [7:0]  quotient;
  logic        range_error;
  logic        use_stored;

  logic [8:0]  measured;
  logic        measured_valid;
  logic [16:0] dividend;
  logic [10:0] divisor;
  logic [11:0] trial;
  logic [12:0] difference;
  logic        fits;
  logic [7:0]  next_quotient;
  logic [7:0]  code_max;
  logic        code_bad;

  assign measured = count - SYNC_LATENCY;
  assign measured_valid = measured >= COUNT_MIN && measured <= COUNT_MAX;

  // code = floor((100 N0 + 2 Nt + 1) / (4 Nt + 2)) with N0 in eighths and count holding Nt,
  // which is round(N0 x 200 / (Nt + 0.5)). From Nt = 150 up the dividend is below 256
  // divisors, so the restoring divider starts on its top nine bits and takes eight steps.
  assign dividend = scaled_nominal(entry) + 17'({count, 1'b1});
  assign divisor = {count, 2'b10};
  assign trial = {partial, quotient[7]};
  assign difference = {1'b0, trial} - {2'b00, divisor};
  assign fits = !difference[12];
  assign next_quotient = {quotient[6:0], fits};

  assign code_max = (entry >= LEAD_FIRST && entry < PER_BAND) || entry >= PER_BAND + LEAD_FIRST
                    ? 8'd31 : 8'd127;
  assign code_bad = next_quotient == 8'd0 || next_quotient > code_max;

  // Sequencer
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= STARTUP;
      count <= '0;
      cal_en <= 1'b0;
      cal_rst <= 1'b1;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
      entry <= '0;
      step <= '0;
      partial <= '0;
      quotient <= '0;
      range_error <= 1'b0;
      use_stored <= 1'b0;
    end else begin
      case (state)
        // the V-to-I loop needs up to 8 us to settle, so it runs through start-up too
        STARTUP: begin
          cal_en <= 1'b1;
          if (count == STARTUP_CYCLES - 1) begin
            count <= '0;
            state <= SETTLE;
          end else begin
            count <= count + 1'b1;
          end
        end

        SETTLE:
          if (count == SETTLE_CYCLES - 1) begin
            count <= '0;
            cal_rst <= 1'b0;
            state <= RAMP;
          end else begin
            count <= count + 1'b1;
          end

        RAMP:
          if (cmp_sync[1]) begin
            count <= measured;
            if (measured_valid) begin
              // The ramp's reset pulls vcm down by several mV for about 0.3 us, so the front end goes
              // off here, 6.75 us ahead of the new codes, rather than at cal_done.
              cal_en <= 1'b0;
              cal_rst <= 1'b1;
              state <= DIVIDE;
            end else begin
              cal_fail <= 1'b1;
              cal_done <= 1'b1;
              cal_en <= 1'b0;
              cal_rst <= 1'b1;
              state <= DONE;
            end
          end else if (count == COUNT_STOP) begin
            cal_fail <= 1'b1;
            cal_done <= 1'b1;
            cal_en <= 1'b0;
            cal_rst <= 1'b1;
            state <= DONE;
          end else begin
            count <= count + 1'b1;
          end

        DIVIDE:
          if (step == 4'd0) begin
            partial <= {2'b00, dividend[16:8]};
            quotient <= dividend[7:0];
            step <= 4'd1;
          end else begin
            partial <= fits ? difference[10:0] : trial[10:0];
            quotient <= next_quotient;
            if (step == LAST_STEP) begin
              step <= 4'd0;
              range_error <= range_error | code_bad;
              if (entry == 5'(ENTRIES - 1)) begin
                use_stored <= !(range_error | code_bad);
                state <= CODE_SETTLE;
              end else begin
                entry <= entry + 1'b1;
              end
            end else begin
              step <= step + 1'b1;
            end
          end

        // The array switches' channel charge kicks every OTA output common mode by up to 14 mV at slow,
        // back within 1.5 mV one cycle later, so cal_done waits 4 cycles after the new codes.
        CODE_SETTLE:
          if (step == CODE_SETTLE_LAST) begin
            step <= 4'd0;
            cal_fail <= range_error;
            cal_done <= 1'b1;
            state <= DONE;
          end else begin
            step <= step + 1'b1;
          end

        default: ;
      endcase
    end

  // Code store, both bands
  logic [6:0] stored [ENTRIES];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      for (int i = 0; i < ENTRIES; i++) stored[i] <= '0;
    end else if (state == DIVIDE && step == LAST_STEP) begin
      stored[entry] <= next_quotient[6:0];
    end

  // Band select, combinational because the clock stops after cal_done
  logic [6:0] selected [PER_BAND];

  for (genvar position = 0; position < PER_BAND; position++) begin : code
    localparam logic [6:0] NOMINAL_4M = nominal_code(position);
    localparam logic [6:0] NOMINAL_1M = nominal_code(PER_BAND + position);

    assign selected[position] = use_stored ? (band ? stored[PER_BAND + position] : stored[position])
                                           : (band ? NOMINAL_1M : NOMINAL_4M);
  end

  for (genvar k = 0; k < 3; k++) begin : biquad
    assign c1_code[k] = selected[k];
    assign c2_code[k] = selected[3 + k];
    assign cz_code[k] = selected[6 + k];
    assign lead_code[k] = selected[LEAD_FIRST + k][4:0];
  end

endmodule
