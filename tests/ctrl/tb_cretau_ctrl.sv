// Self-checking bench of cretau_ctrl with the model of the front end and the filter around it
`include "cretau_codes.svh"
`include "cretau_model_pkg.svh"
`timescale 1ns / 1ps

module tb_cretau_ctrl;
  import cretau_codes::*;
  import cretau_model_pkg::*;

  localparam real PERIOD = 31.25;
  localparam int VARIANTS = 4;
  localparam int PER_BAND = 12;
  localparam int LEAD_FIRST = 9;
  localparam int COUNT_MIN = 150;
  localparam int COUNT_MAX = 265;
  localparam int COUNT_STOP = 320;
  localparam real TOTAL_LIMIT_NS = 30000.0;
  localparam real RELEASE_PHASE = 0.3;
  localparam int RELEASE_EDGES = 2;
  localparam int DIVIDE_CYCLES = 24 * 9;
  localparam int CODE_SETTLE = 4;
  localparam real CUTOFF_LIMIT_PCT = 2.5;

  // R.C spreads of the sweep: past both ends of the count window
  localparam real SPREAD_LOW = 0.72;
  localparam real SPREAD_HIGH = 1.37;
  localparam real SPREAD_STEP = 0.004;

  function automatic logic [TABLE_BITS - 1:0] patched(logic [TABLE_BITS - 1:0] base, int entry,
                                                      int eighths);
    logic [TABLE_BITS - 1:0] result;
    result = base;
    result[entry * ENTRY_BITS +: ENTRY_BITS] = ENTRY_BITS'(eighths);
    return result;
  endfunction

  // Variants: stock table, and one code each pushed over 127, over 31, under 1
  localparam logic [TABLE_BITS - 1:0] TABLE_C1_HIGH = patched(NOMINAL_TABLE, PER_BAND + 1, 960);
  localparam logic [TABLE_BITS - 1:0] TABLE_LEAD_HIGH = patched(NOMINAL_TABLE, LEAD_FIRST + 2, 200);
  localparam logic [TABLE_BITS - 1:0] TABLE_CZ_LOW = patched(NOMINAL_TABLE, 6, 4);
  localparam logic [VARIANTS * TABLE_BITS - 1:0] TABLES =
    {TABLE_CZ_LOW, TABLE_LEAD_HIGH, TABLE_C1_HIGH, NOMINAL_TABLE};

  logic clk = 1'b0;
  logic clock_running = 1'b0;
  logic rst_n = 1'b1;
  logic band = 1'b0;
  logic cmp;
  logic front_end_cmp;
  bit   stuck_high = 1'b0;
  real  vref;
  real  rc_scale = 1.0;

  logic [VARIANTS - 1:0] cal_en, cal_rst, cal_done, cal_fail;
  logic [8:0]            count [VARIANTS];
  logic [2:0][6:0]       c1_code [VARIANTS];
  logic [2:0][6:0]       c2_code [VARIANTS];
  logic [2:0][6:0]       cz_code [VARIANTS];
  logic [2:0][4:0]       lead_code [VARIANTS];

  for (genvar v = 0; v < VARIANTS; v++) begin : variant
    cretau_ctrl #(.NOMINAL(TABLES[v * TABLE_BITS +: TABLE_BITS])) dut (
      .clk, .rst_n, .cmp, .band,
      .cal_en(cal_en[v]), .cal_rst(cal_rst[v]), .cal_done(cal_done[v]), .cal_fail(cal_fail[v]),
      .count(count[v]), .c1_code(c1_code[v]), .c2_code(c2_code[v]), .cz_code(cz_code[v]),
      .lead_code(lead_code[v])
    );
  end

  // Models around the stock controller
  calfe_model front_end (
    .vref, .cal_en(cal_en[0]), .cal_rst(cal_rst[0]), .rc_scale, .cmp(front_end_cmp)
  );

  real fc_hz, ripple_db, atten_db;

  filter_model filter (
    .band, .c1_code(c1_code[0]), .c2_code(c2_code[0]), .cz_code(cz_code[0]),
    .lead_code(lead_code[0]), .rc_scale, .fc_hz, .ripple_db, .atten_db
  );

  // a comparator stuck high is forced here, since no spread of the model gives it
  assign cmp = stuck_high ? 1'b1 : front_end_cmp;

  // Clock, stops low
  always begin
    #(PERIOD / 2);
    if (clock_running || clk) clk = ~clk;
  end

  // Event times
  realtime release_time, enable_rise_time, reset_fall_time, reset_rise_time, done_time, enable_fall_time;
  realtime trip_time;

  always @(posedge cal_en[0]) enable_rise_time = $realtime;
  always @(negedge cal_en[0]) enable_fall_time = $realtime;
  always @(negedge cal_rst[0]) reset_fall_time = $realtime;
  always @(posedge cal_rst[0]) reset_rise_time = $realtime;
  always @(posedge cal_done[0]) done_time = $realtime;
  always @(posedge front_end_cmp) trip_time = $realtime;

  // Checks
  int failures = 0;
  int checks = 0;
  int calibrated_cases = 0;
  int measured_cases = 0;
  int failed_cases = 0;
  real worst_cutoff_pct [2] = '{0.0, 0.0};
  bit  window_calibrated [COUNT_MIN:COUNT_MAX];

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL at %.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  function automatic int nominal_eighths(int v, int entry);
    return TABLES[v * TABLE_BITS + entry * ENTRY_BITS +: ENTRY_BITS];
  endfunction

  function automatic int nominal_code(int v, int entry);
    return (nominal_eighths(v, entry) + 4) / 8;
  endfunction

  function automatic int exact_code(int eighths, int nt);
    return (eighths * 100 + 2 * nt + 1) / (2 * (2 * nt + 1));
  endfunction

  function automatic bit is_lead(int entry);
    return entry % PER_BAND >= LEAD_FIRST;
  endfunction

  function automatic bit expect_fail(int v, int nt, bit trip);
    int code;
    if (!trip || nt < COUNT_MIN || nt > COUNT_MAX) return 1'b1;
    for (int entry = 0; entry < ENTRIES; entry++) begin
      code = exact_code(nominal_eighths(v, entry), nt);
      if (code < 1 || code > (is_lead(entry) ? 31 : 127)) return 1'b1;
    end
    return 1'b0;
  endfunction

  function automatic int output_code(int v, int position);
    int k;
    k = position % 3;
    case (position / 3)
      0: return c1_code[v][k];
      1: return c2_code[v][k];
      2: return cz_code[v][k];
      default: return lead_code[v][k];
    endcase
  endfunction

  // Icarus 13 misreads $isunknown of a concatenation of indexed array words: copy first
  function automatic bit outputs_known(int v);
    logic [90:0] word;
    word = {cal_en[v], cal_rst[v], cal_done[v], cal_fail[v], count[v], c1_code[v], c2_code[v],
            cz_code[v], lead_code[v]};
    return !$isunknown(word);
  endfunction

  // Outputs are the nominal codes of the selected band until CODE_SETTLE periods before cal_done
  int early_codes [VARIANTS];

  function automatic logic [77:0] code_word(int v);
    return {c1_code[v], c2_code[v], cz_code[v], lead_code[v]};
  endfunction

  logic [77:0] nominal_word [VARIANTS][2];

  initial
    for (int v = 0; v < VARIANTS; v++)
      for (int b = 0; b < 2; b++)
        for (int position = 0; position < PER_BAND; position++)
          if (is_lead(position))
            nominal_word[v][b][(position - LEAD_FIRST) * 5 +: 5] =
              nominal_code(v, b * PER_BAND + position);
          else
            nominal_word[v][b][15 + (2 - position / 3) * 21 + (position % 3) * 7 +: 7] =
              nominal_code(v, b * PER_BAND + position);

  always @(negedge clk)
    for (int v = 0; v < VARIANTS; v++)
      if (rst_n && !cal_done[v] && code_word(v) !== nominal_word[v][band]) early_codes[v]++;

  task automatic check_codes(input int nt, input bit trip, input string name);
    int entry, expected, actual;
    real exact;
    for (int v = 0; v < VARIANTS; v++)
      for (int position = 0; position < PER_BAND; position++) begin
        entry = band * PER_BAND + position;
        actual = output_code(v, position);
        if (expect_fail(v, nt, trip)) begin
          expected = nominal_code(v, entry);
        end else begin
          expected = exact_code(nominal_eighths(v, entry), nt);
          exact = nominal_eighths(v, entry) / 8.0 * 200.0 / (nt + 0.5);
          check(actual - exact <= 0.5 && exact - actual <= 0.5,
                $sformatf("%s variant %0d entry %0d: code %0d against exact %f", name, v, entry,
                          actual, exact));
        end
        check(actual == expected,
              $sformatf("%s variant %0d entry %0d: code %0d, expected %0d", name, v, entry,
                        actual, expected));
      end
  endtask

  // The model filter's cutoff at the stock controller's codes of the band applied
  task automatic check_cutoff(input string name);
    real programmed, error;
    programmed = band ? 1.0e6 : 4.0e6;
    error = 100.0 * (fc_hz > programmed ? fc_hz - programmed : programmed - fc_hz) / programmed;
    if (error > worst_cutoff_pct[band]) worst_cutoff_pct[band] = error;
    check(error <= CUTOFF_LIMIT_PCT,
          $sformatf("%s band %0d: calibrated cutoff %.4f MHz, %.3f %% from %.0f MHz", name, band,
                    fc_hz / 1.0e6, error, programmed / 1.0e6));
  endtask

  // One calibration from reset at one R.C spread, then band changes with the clock stopped
  // The model filter's figures take about 0.3 s of simulator time each, so a case measures the cutoff
  // only when asked.
  task automatic run_case(input real spread, input bit high, input bit start_band, input bit measure,
                          input string name);
    realtime limit;
    logic [8:0] status [VARIANTS];
    logic [VARIANTS - 1:0] fail_after;
    bit trip;
    int nt;
    real periods;

    rst_n = 1'b0;
    rc_scale = spread;
    stuck_high = high;
    band = start_band;
    for (int v = 0; v < VARIANTS; v++) early_codes[v] = 0;
    trip_time = 0.0;
    clock_running = 1'b1;
    #1;
    for (int v = 0; v < VARIANTS; v++)
      check(outputs_known(v) && !cal_done[v] && !cal_en[v] && cal_rst[v],
            $sformatf("%s variant %0d: outputs in reset", name, v));
    repeat (3) @(posedge clk);
    #(PERIOD * RELEASE_PHASE);
    rst_n = 1'b1;
    release_time = $realtime;

    // band moves during start-up and 60 periods into the count, outputs stay nominal
    fork
      begin
        #(PERIOD * 100.0 + 7.0);
        band = ~band;
        #(PERIOD * 40.5);
        band = start_band;
        if (!high) begin
          #(PERIOD * 305.5 - 7.0);
          band = ~band;
          #(PERIOD * 40.5);
          band = start_band;
        end
      end
    join_none

    limit = release_time + 40000.0;
    while (!(&cal_done) && $realtime < limit) @(posedge clk);
    repeat (2) @(posedge clk);
    check(&cal_done, $sformatf("%s: cal_done %b", name, cal_done));

    // the count that the model's trip time gives: whole periods from the release of cal_rst
    trip = !high && trip_time > reset_fall_time;
    periods = (trip_time - reset_fall_time) / PERIOD;
    nt = trip ? int'($floor(periods)) : 0;
    if (trip && periods - $floor(periods) < 1.0e-3 && count[0] == nt - 1) nt = nt - 1;

    // sequence
    check(enable_rise_time - release_time == (RELEASE_EDGES + 1 - RELEASE_PHASE) * PERIOD,
          $sformatf("%s: cal_en rose %f periods after release", name,
                    (enable_rise_time - release_time) / PERIOD));
    check(reset_fall_time - enable_rise_time == (320 + 64 - 1) * PERIOD,
          $sformatf("%s: cal_rst held %f periods with cal_en", name,
                    (reset_fall_time - enable_rise_time) / PERIOD));
    check(reset_rise_time == enable_fall_time, $sformatf("%s: cal_rst rose apart from cal_en", name));
    check(cal_en == '0 && cal_rst == '1, $sformatf("%s: front end left on after cal_done", name));
    if (trip && nt >= COUNT_MIN && nt <= COUNT_MAX)
      check(done_time - enable_fall_time == (DIVIDE_CYCLES + CODE_SETTLE) * PERIOD,
            $sformatf("%s: cal_en fell %f periods before cal_done", name,
                      (done_time - enable_fall_time) / PERIOD));
    else
      check(enable_fall_time == done_time, $sformatf("%s: cal_en fell apart from cal_done", name));
    if (trip && nt < COUNT_STOP) begin
      check(count[0] == nt, $sformatf("%s: count %0d, the model tripped after %0d", name, count[0], nt));
      if (nt == COUNT_MAX)
        check(done_time - release_time < TOTAL_LIMIT_NS,
              $sformatf("%s: done %f us after release", name, (done_time - release_time) / 1000.0));
    end else if (!high) begin
      trip = 1'b0;
      check(count[0] == COUNT_STOP, $sformatf("%s: count %0d at the stop", name, count[0]));
      check(done_time - reset_fall_time < (COUNT_STOP + 2) * PERIOD,
            $sformatf("%s: stop %f periods after release of cal_rst", name,
                      (done_time - reset_fall_time) / PERIOD));
    end
    for (int v = 0; v < VARIANTS; v++) begin
      check(cal_fail[v] == (high || expect_fail(v, nt, trip)),
            $sformatf("%s variant %0d: cal_fail %b", name, v, cal_fail[v]));
      check(outputs_known(v), $sformatf("%s variant %0d: unknown outputs", name, v));
      check(early_codes[v] == (!cal_fail[v] && code_word(v) !== nominal_word[v][band] ? CODE_SETTLE : 0),
            $sformatf("%s variant %0d: new codes %0d periods before cal_done", name, v, early_codes[v]));
      status[v] = count[v];
    end
    fail_after = cal_fail;

    // the stock table calibrates at every count of the window
    if (trip && nt >= COUNT_MIN && nt <= COUNT_MAX) begin
      check(!cal_fail[0], $sformatf("%s: count %0d inside the window set cal_fail", name, nt));
      if (!cal_fail[0]) window_calibrated[nt] = 1'b1;
    end
    if (cal_fail[0]) failed_cases++;
    else calibrated_cases++;

    // band both ways, clock stopped; the stock controller's cutoff in each band
    clock_running = 1'b0;
    filter.hold = !(measure && !cal_fail[0]);
    #(PERIOD * 3);
    check_codes(nt, trip && !high, name);
    if (!filter.hold) begin
      measured_cases++;
      check_cutoff(name);
    end
    band = ~band;
    #1;
    check_codes(nt, trip && !high, {name, ", band changed"});
    if (!filter.hold) check_cutoff({name, ", band changed"});
    filter.hold = 1'b1;
    band = ~band;
    #1;
    check_codes(nt, trip && !high, {name, ", band changed back"});
    for (int v = 0; v < VARIANTS; v++)
      check(count[v] == status[v] && cal_fail[v] == fail_after[v] && cal_done[v],
            $sformatf("%s variant %0d: status moved with band", name, v));
  endtask

  initial begin : cases
    int step;
    vref = param("vref");
    filter.hold = 1'b1;

    run_case(1.0, 0, 0, 1, "nominal R.C");
    run_case(0.70, 0, 1, 1, "R.C 0.70, count under the window");
    run_case(1.40, 0, 0, 1, "R.C 1.40, count over the window");
    run_case(2.00, 0, 1, 1, "R.C 2.00, no trip before the stop");
    run_case(1.00, 1, 0, 1, "cmp stuck high");

    step = 0;
    for (real spread = SPREAD_LOW; spread <= SPREAD_HIGH; spread += SPREAD_STEP) begin
      run_case(spread, 0, step % 2, step % 3 == 0, $sformatf("sweep R.C %.3f", spread));
      step++;
    end

    for (int nt = COUNT_MIN; nt <= COUNT_MAX; nt++)
      check(window_calibrated[nt], $sformatf("no case calibrated at count %0d of the window", nt));

    $display("calibrated cases = %0d, cal_fail cases = %0d, cutoff measured in %0d", calibrated_cases,
             failed_cases, measured_cases);
    $display("worst calibrated cutoff error: %.3f %% (4 MHz), %.3f %% (1 MHz)",
             worst_cutoff_pct[0], worst_cutoff_pct[1]);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish(0);
  end

endmodule
