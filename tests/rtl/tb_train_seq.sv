// Training sequencer bench

`timescale 1ps/1ps

module tb_train_seq;

  `include "bench_check.svh"

  // Short time-outs keep every case brief
  localparam int BAND_SEARCH_LIMIT   = 400;
  localparam int OFFSET_CAL_LIMIT    = 480;
  localparam int FINE_SEARCH_LIMIT   = 560;
  localparam int PHASE_SETTLE_CYCLES = 64;
  localparam int PHASE_SETTLE_LIMIT  = 320;
  localparam int PRBS_CHECK_LIMIT    = 640;
  localparam int RESPONSE_CYCLES     = 100;

  localparam logic [3:0] RESET = 4'd0, BAND_SEARCH = 4'd1, OFFSET_CAL = 4'd2, FINE_SEARCH = 4'd3,
                         PHASE_SETTLE = 4'd4, PRBS_CHECK = 4'd5, LOCKED = 4'd6, TRACKING = 4'd7,
                         FAILED = 4'd15;

  // Sequencer under test
  logic        rst_n;
  logic        sampled = 1'b0, resumed = 1'b0;
  logic        start_band, start_fine, start_cal;
  logic        acq_done = 1'b0, no_signal = 1'b0, band_top = 1'b0, fine_rail = 1'b0, freq_check = 1'b0;
  logic [4:0]  acq_band = 5'd9;
  logic [7:0]  acq_fine = 8'd77;
  logic        force_high = 1'b0, force_low = 1'b0;
  logic        cal_done = 1'b0, eqos_saturated = 1'b0;
  logic [7:0]  trim_saturated = '0;
  logic [5:0]  cal_eqos = 6'd45;
  logic [39:0] cal_trims = 40'h12_3456_789a;
  logic [7:0]  loop_fine = 8'd90;
  logic [7:0]  clean_words = '0;
  logic        prbs_enable, prbs_clear, track, cal, locked;
  logic [19:0] start;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic [39:0] trims;
  logic [5:0]  eqos;
  logic [3:0]  state, cause;

  train_seq #(
    .BAND_SEARCH_LIMIT   (BAND_SEARCH_LIMIT),
    .OFFSET_CAL_LIMIT    (OFFSET_CAL_LIMIT),
    .FINE_SEARCH_LIMIT   (FINE_SEARCH_LIMIT),
    .PHASE_SETTLE_CYCLES (PHASE_SETTLE_CYCLES),
    .PHASE_SETTLE_LIMIT  (PHASE_SETTLE_LIMIT),
    .PRBS_CHECK_LIMIT    (PRBS_CHECK_LIMIT)
  ) dut (.*);

  // Behavioural blocks around the sequencer
  // Each answers its start pulse after RESPONSE_CYCLES with the outcome of the case.
  localparam int OUTCOME_PASS  = 0;
  localparam int OUTCOME_FIRST = 1;
  localparam int OUTCOME_OTHER = 2;
  localparam int OUTCOME_BOTH  = 3;
  localparam int OUTCOME_NEVER = 4;

  int band_outcome, cal_outcome, fine_outcome;
  bit loop_runs_away, prbs_clean;

  always @(posedge clk2g) begin
    if (start_band && band_outcome != OUTCOME_NEVER) begin
      force_high <= 1'b1;
      repeat (RESPONSE_CYCLES) @(posedge clk2g);
      force_high <= 1'b0;
      acq_done   <= 1'b1;
      no_signal  <= band_outcome == OUTCOME_FIRST;
      band_top   <= band_outcome == OUTCOME_OTHER;
      @(posedge clk2g);
      acq_done <= 1'b0;
    end
  end

  always @(posedge clk2g) begin
    if (start_cal && cal_outcome != OUTCOME_NEVER) begin
      repeat (RESPONSE_CYCLES) @(posedge clk2g);
      cal_done       <= 1'b1;
      eqos_saturated <= cal_outcome == OUTCOME_FIRST || cal_outcome == OUTCOME_BOTH;
      trim_saturated <= (cal_outcome == OUTCOME_OTHER || cal_outcome == OUTCOME_BOTH) ? 8'h10 : 8'h00;
      @(posedge clk2g);
      cal_done <= 1'b0;
    end
  end

  always @(posedge clk2g) begin
    if (start_fine && fine_outcome != OUTCOME_NEVER) begin
      repeat (RESPONSE_CYCLES) @(posedge clk2g);
      acq_done   <= 1'b1;
      fine_rail  <= fine_outcome == OUTCOME_FIRST;
      freq_check <= fine_outcome == OUTCOME_OTHER;
      @(posedge clk2g);
      acq_done <= 1'b0;
    end
  end

  always @(posedge clk2g) begin
    loop_fine <= (track && loop_runs_away) ? 8'hff : 8'd90;
    if (!prbs_enable || prbs_clear)
      clean_words <= '0;
    else if (prbs_clean && clean_words < 8'd255)
      clean_words <= clean_words + 8'd1;
    else if (!prbs_clean)
      clean_words <= 8'd10;
  end

  // Record the states in order and the cycles spent in each
  logic [3:0] visited [$];
  int         entered_at, spent [16];
  int         cycle;

  always @(posedge clk2g) begin
    cycle++;
    if (visited.size() == 0 || visited[visited.size() - 1] != state) begin
      if (visited.size() != 0)
        spent[visited[visited.size() - 1]] = cycle - entered_at;
      visited.push_back(state);
      entered_at = cycle;
    end
  end

  // Check the outputs on every cycle
  int cal_wrong, codes_wrong, cause_wrong;

  always @(negedge clk2g) begin
    if (rst_n === 1'b1) begin
      if (cal !== (state == OFFSET_CAL)) cal_wrong++;
      if (locked !== (state == LOCKED || state == TRACKING)) cause_wrong++;
      if ((state == FAILED) == (cause == 4'd0)) cause_wrong++;
      if (band !== acq_band || eqos !== cal_eqos) codes_wrong++;
      if (trims !== (force_high ? {8{5'd15}} : cal_trims)) codes_wrong++;
      if (fine !== (track ? loop_fine : acq_fine)) codes_wrong++;
      if (track !== (state == PHASE_SETTLE || state == PRBS_CHECK || state == LOCKED)) codes_wrong++;
      if (start !== {acq_fine, 12'h800}) codes_wrong++;
    end
  end

  function automatic string path();
    string text;
    text = "";
    foreach (visited[index])
      text = {text, $sformatf(" %0d", visited[index])};
    return text;
  endfunction

  task automatic run_case(input string name, input bit resume_strap, input int band_result,
                          input int cal_result, input int fine_result, input bit runs_away,
                          input bit clean, input logic [3:0] final_state,
                          input logic [3:0] final_cause, input int cycles);
    $display("case %s", name);
    rst_n          = 1'b0;
    sampled        = 1'b0;
    resumed        = 1'b0;
    band_outcome   = band_result;
    cal_outcome    = cal_result;
    fine_outcome   = fine_result;
    loop_runs_away = runs_away;
    prbs_clean     = clean;
    repeat (3) @(negedge clk2g);
    visited     = {};
    cal_wrong   = 0;
    codes_wrong = 0;
    cause_wrong = 0;
    rst_n = 1'b1;
    repeat (2) @(negedge clk2g);
    sampled = 1'b1;
    resumed = resume_strap;
    repeat (cycles) @(negedge clk2g);
    check(state == final_state && cause == final_cause,
          $sformatf("%s: ends in state %0d cause %0d (state %0d cause %0d)", name, final_state, final_cause,
                    state, cause));
    check(cal_wrong == 0 && codes_wrong == 0 && cause_wrong == 0,
          $sformatf("%s: outputs follow the state (%0d cal, %0d codes, %0d cause or lock)", name, cal_wrong,
                    codes_wrong, cause_wrong));
    $display("%s: states%s", name, path());
  endtask

  task automatic expect_path(input string name, input string expected);
    check(path() == expected, $sformatf("%s: states%s, expected%s", name, path(), expected));
  endtask

  task automatic expect_timeout(input string name, input logic [3:0] timed_state, input int limit);
    check(spent[timed_state] >= limit && spent[timed_state] <= limit + 8,
          $sformatf("%s: state %0d timed out after %0d cycles (limit %0d)", name, timed_state,
                    spent[timed_state], limit));
  endtask

  // Run a case that stalls one block until its state times out
  task automatic run_timeout(input string name, input int band_result, input int cal_result,
                             input int fine_result, input bit runs_away, input logic [3:0] timed_state,
                             input int limit, input int margin, input string expected);
    run_case(name, 1'b0, band_result, cal_result, fine_result, runs_away, 1'b1, FAILED, 4'd8, limit + margin);
    expect_path(name, expected);
    expect_timeout(name, timed_state, limit);
  endtask

  initial begin
    rst_n = 1'b0;

    run_case("train", 1'b0, OUTCOME_PASS, OUTCOME_PASS, OUTCOME_PASS, 1'b0, 1'b1, LOCKED, 4'd0, 1500);
    expect_path("train", " 0 1 2 3 4 5 6");
    check(spent[PHASE_SETTLE] >= PHASE_SETTLE_CYCLES && spent[PHASE_SETTLE] <= PHASE_SETTLE_CYCLES + 8,
          $sformatf("train: phase settle lasts %0d cycles", spent[PHASE_SETTLE]));
    check(spent[PRBS_CHECK] >= 64 && spent[PRBS_CHECK] <= 72,
          $sformatf("train: PRBS check ends after 64 clean words (%0d cycles)", spent[PRBS_CHECK]));

    run_case("resume", 1'b1, OUTCOME_NEVER, OUTCOME_NEVER, OUTCOME_NEVER, 1'b0, 1'b1, TRACKING, 4'd0, 600);
    expect_path("resume", " 0 7");

    run_case("no signal", 1'b0, OUTCOME_FIRST, OUTCOME_PASS, OUTCOME_PASS, 1'b0, 1'b1, FAILED, 4'd2, 400);
    expect_path("no signal", " 0 1 15");
    run_case("band top", 1'b0, OUTCOME_OTHER, OUTCOME_PASS, OUTCOME_PASS, 1'b0, 1'b1, FAILED, 4'd1, 400);
    expect_path("band top", " 0 1 15");
    run_case("eqos rail", 1'b0, OUTCOME_PASS, OUTCOME_FIRST, OUTCOME_PASS, 1'b0, 1'b1, FAILED, 4'd3, 500);
    expect_path("eqos rail", " 0 1 2 15");
    run_case("trim rail", 1'b0, OUTCOME_PASS, OUTCOME_OTHER, OUTCOME_PASS, 1'b0, 1'b1, FAILED, 4'd4, 500);
    expect_path("trim rail", " 0 1 2 15");
    run_case("eqos and trim rail", 1'b0, OUTCOME_PASS, OUTCOME_BOTH, OUTCOME_PASS, 1'b0, 1'b1, FAILED, 4'd3, 500);
    run_case("fine rail", 1'b0, OUTCOME_PASS, OUTCOME_PASS, OUTCOME_FIRST, 1'b0, 1'b1, FAILED, 4'd5, 600);
    expect_path("fine rail", " 0 1 2 3 15");
    run_case("freq check", 1'b0, OUTCOME_PASS, OUTCOME_PASS, OUTCOME_OTHER, 1'b0, 1'b1, FAILED, 4'd6, 600);
    expect_path("freq check", " 0 1 2 3 15");

    run_case("prbs timeout", 1'b0, OUTCOME_PASS, OUTCOME_PASS, OUTCOME_PASS, 1'b0, 1'b0, FAILED, 4'd7, 1800);
    expect_path("prbs timeout", " 0 1 2 3 4 5 15");
    expect_timeout("prbs timeout", PRBS_CHECK, PRBS_CHECK_LIMIT);

    run_timeout("band search timeout", OUTCOME_NEVER, OUTCOME_PASS, OUTCOME_PASS, 1'b0, BAND_SEARCH,
                BAND_SEARCH_LIMIT, 200, " 0 1 15");
    run_timeout("offset cal timeout", OUTCOME_PASS, OUTCOME_NEVER, OUTCOME_PASS, 1'b0, OFFSET_CAL,
                OFFSET_CAL_LIMIT, 300, " 0 1 2 15");
    run_timeout("fine search timeout", OUTCOME_PASS, OUTCOME_PASS, OUTCOME_NEVER, 1'b0, FINE_SEARCH,
                FINE_SEARCH_LIMIT, 400, " 0 1 2 3 15");
    run_timeout("phase settle timeout", OUTCOME_PASS, OUTCOME_PASS, OUTCOME_PASS, 1'b1, PHASE_SETTLE,
                PHASE_SETTLE_LIMIT, 500, " 0 1 2 3 4 15");

    finish_bench();
  end

endmodule
