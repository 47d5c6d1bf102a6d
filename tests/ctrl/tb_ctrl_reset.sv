// Reset test of cretau_ctrl: no output may be X or Z once rst_n has fallen
`include "cretau_codes.svh"
`timescale 1ns / 1ps

module tb_ctrl_reset;

  localparam real PERIOD = 31.25;
  localparam int TRIALS = 40;
  localparam int OUTPUT_BITS = 91;

  logic clk = 1'b0;
  logic clock_running = 1'b0;
  logic rst_n = 1'bx;
  logic cmp = 1'bx;
  logic band = 1'b0;

  logic            cal_en, cal_rst, cal_done, cal_fail;
  logic [8:0]      count;
  logic [2:0][6:0] c1_code, c2_code, cz_code;
  logic [2:0][4:0] lead_code;

  cretau_ctrl dut (.*);

  always begin
    #(PERIOD / 2);
    if (clock_running || clk) clk = ~clk;
  end

  // Front end: cmp unknown while unpowered, rises trip_periods after cal_rst falls
  int  trip_periods = 200;
  bit  trip_enable = 1'b1;
  int  ramp_number = 0;

  always @(cal_en or cal_rst) begin
    if (cal_en !== 1'b1) cmp = 1'bx;
    else if (cal_rst !== 1'b0) cmp = 1'b0;
  end

  always @(negedge cal_rst) begin : ramp
    int this_ramp;
    ramp_number++;
    this_ramp = ramp_number;
    if (trip_enable) begin
      #((trip_periods + 0.4) * PERIOD);
      if (cal_en === 1'b1 && cal_rst === 1'b0 && ramp_number == this_ramp) cmp = 1'b1;
    end
  end

  // Sampling
  logic [OUTPUT_BITS - 1:0] word;
  logic [OUTPUT_BITS - 1:0] seen_unknown = '0;
  bit watching = 1'b0;
  int samples = 0;

  assign word = {cal_en, cal_rst, cal_done, cal_fail, count, c1_code, c2_code, cz_code, lead_code};

  always #2.5
    if (watching) begin
      samples++;
      if ($isunknown(word))
        for (int i = 0; i < OUTPUT_BITS; i++)
          if ($isunknown(word[i])) seen_unknown[i] = 1'b1;
    end

  always @(posedge rst_n or negedge rst_n) ramp_number++;

  task automatic run_to_done(input realtime limit);
    realtime start;
    start = $realtime;
    while (cal_done !== 1'b1 && $realtime - start < limit) @(posedge clk);
  endtask

  initial begin : trials
    int seed;
    int cycles;
    seed = 11;

    // all-X start, reset with the clock stopped
    #10;
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    #200;
    clock_running = 1'b1;
    repeat (5) @(posedge clk);
    #(PERIOD * 0.4);
    rst_n = 1'b1;
    run_to_done(40000.0);
    clock_running = 1'b0;
    #(PERIOD * 3);
    band = ~band;
    #10;
    band = ~band;
    #10;

    // reset at random points of a calibration
    for (int trial = 0; trial < TRIALS; trial++) begin
      clock_running = 1'b1;
      band = $unsigned($random(seed)) % 2;
      trip_enable = $unsigned($random(seed)) % 8 != 0;
      trip_periods = 140 + $unsigned($random(seed)) % 140;
      cycles = $unsigned($random(seed)) % 900;
      repeat (cycles) @(posedge clk);
      #(PERIOD * ($unsigned($random(seed)) % 100) / 100.0);
      rst_n = 1'b0;
      if ($unsigned($random(seed)) % 2) clock_running = 1'b0;
      #(PERIOD * (1 + $unsigned($random(seed)) % 10));
      band = ~band;
      clock_running = 1'b1;
      repeat (2) @(posedge clk);
      #(PERIOD * ($unsigned($random(seed)) % 100) / 100.0);
      rst_n = 1'b1;
      if (trial % 4 == 0) begin
        run_to_done(40000.0);
        clock_running = 1'b0;
        #(PERIOD * 3);
        band = ~band;
        #10;
      end else begin
        repeat (50) @(posedge clk);
      end
    end

    watching = 1'b0;
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    if (seen_unknown != '0) $display("unknown bits %b", seen_unknown);
    $finish(0);
  end

endmodule
