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
                         SIGNAL_WAIT = 4'd8, FAILED = 4'd15;
  localparam logic [3:0] SIGNAL_LOST = 4'd9, FINE_HELD = 4'd10, SYNC_LOST = 4'd11, LOCK_LOST = 4'd12;
  localparam int RAIL_HOLD_CYCLES = 1024;

  // Sequencer under test
  logic        rst_n;
  logic        sampled = 1'b0, resumed = 1'b0;
  logic        start_band, start_fine, start_cal;
  logic        acq_done = 1'b0, no_signal = 1'b0, band_top = 1'b0, fine_rail = 1'b0, freq_check = 1'b0;
  logic        signal_seen = 1'b0, watch_quiet = 1'b0, watch_noisy = 1'b0, watch;
  logic [4:0]  acq_band = 5'd9;
  logic [7:0]  acq_fine = 8'd77;
  logic        force_high = 1'b0, force_low = 1'b0;
  logic        cal_done = 1'b0, eqos_saturated = 1'b0;
  logic [7:0]  trim_saturated = '0;
  logic [5:0]  cal_eqos = 6'd45;
  logic [39:0] cal_trims = 40'h12_3456_789a;
  logic [7:0]  loop_fine = 8'd90;
  logic [7:0]  clean_words = '0;
  logic        sync_lost = 1'b0, check_pattern = 1'b0;
  logic        prbs_enable, prbs_clear, track, cal, locked, retrain;
  logic [7:0]  losses;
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
  // The band search also reports a seen signal halfway, as the quiet check at low trims does.
  localparam int OUTCOME_PASS  = 0;
  localparam int OUTCOME_FIRST = 1;
  localparam int OUTCOME_OTHER = 2;
  localparam int OUTCOME_BOTH  = 3;
  localparam int OUTCOME_NEVER = 4;

  int         band_outcome, cal_outcome, fine_outcome;
  bit         loop_runs_away, prbs_clean;
  bit         signal_present = 1'b1, band_seen;
  logic [7:0] loop_code = 8'd90;

  always @(posedge clk2g) begin
    if (start_band && band_outcome != OUTCOME_NEVER) begin
      force_high <= 1'b1;
      repeat (RESPONSE_CYCLES / 2) @(posedge clk2g);
      band_seen    = signal_present && band_outcome != OUTCOME_FIRST;
      signal_seen <= band_seen;
      @(posedge clk2g);
      signal_seen <= 1'b0;
      repeat (RESPONSE_CYCLES / 2 - 1) @(posedge clk2g);
      force_high <= 1'b0;
      acq_done   <= 1'b1;
      no_signal  <= !band_seen;
      band_top   <= band_outcome == OUTCOME_OTHER && band_seen;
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
    loop_fine <= (track && loop_runs_away) ? 8'hff : loop_code;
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

  // Count the start_band and retrain pulses
  int band_starts, retrains;

  always @(negedge clk2g) begin
    if (start_band === 1'b1) band_starts++;
    if (retrain === 1'b1) retrains++;
  end

  // Check the outputs on every cycle
  // Compare the starts and enables with the state of the cycle before, because
  // they follow the state by one cycle. A cause is also set in SIGNAL_WAIT and
  // kept through the retrain.
  int         cal_wrong, codes_wrong, cause_wrong, starts_wrong;
  logic [3:0] prior_state = RESET, older_state = RESET;
  logic       prior_done = 1'b0, prior_no_signal = 1'b0;

  function automatic bit lock_state(input logic [3:0] code);
    return code == LOCKED || code == TRACKING;
  endfunction

  always @(negedge clk2g) begin
    bit entered;
    entered = prior_state != older_state;
    if (rst_n === 1'b1) begin
      if (cal !== (prior_state == OFFSET_CAL)) cal_wrong++;
      if (locked !== lock_state(state)) cause_wrong++;
      if ((state == FAILED || state == SIGNAL_WAIT) && cause == 4'd0) cause_wrong++;
      if (state != FAILED && state != SIGNAL_WAIT && losses == 8'd0 && cause != 4'd0) cause_wrong++;
      if (retrain !== (entered && lock_state(older_state))) cause_wrong++;
      if (band !== acq_band || eqos !== cal_eqos) codes_wrong++;
      if (trims !== (force_high ? {8{5'd15}} : cal_trims)) codes_wrong++;
      if (fine !== (track ? loop_fine : acq_fine)) codes_wrong++;
      if (track !== (prior_state == PHASE_SETTLE || prior_state == PRBS_CHECK || prior_state == LOCKED))
        codes_wrong++;
      if (prbs_enable !== (prior_state == PRBS_CHECK || lock_state(prior_state))) codes_wrong++;
      if (watch !== lock_state(prior_state)) codes_wrong++;
      if (start !== {acq_fine, 12'h800}) codes_wrong++;
      if (start_band !== ((entered && (prior_state == SIGNAL_WAIT
                                       || (prior_state == BAND_SEARCH && older_state == RESET)))
                          || (prior_state == SIGNAL_WAIT && prior_done && prior_no_signal)))
        starts_wrong++;
      if (start_cal !== (entered && prior_state == OFFSET_CAL)) starts_wrong++;
      if (start_fine !== (entered && prior_state == FINE_SEARCH)) starts_wrong++;
      if (prbs_clear !== (entered && (prior_state == PRBS_CHECK || prior_state == TRACKING
                                      || (prior_state == LOCKED && older_state == PHASE_SETTLE))))
        starts_wrong++;
    end
    older_state     = prior_state;
    prior_state     = state;
    prior_done      = acq_done;
    prior_no_signal = no_signal;
  end

  function automatic string path();
    string text;
    text = "";
    foreach (visited[index])
      text = {text, $sformatf(" %0d", visited[index])};
    return text;
  endfunction

  // Reset the sequencer with the outcomes of a case and release it
  task automatic begin_case(input string name, input bit resume_strap, input int band_result,
                            input int cal_result, input int fine_result, input bit runs_away,
                            input bit clean);
    $display("case %s", name);
    rst_n          = 1'b0;
    sampled        = 1'b0;
    resumed        = 1'b0;
    band_outcome   = band_result;
    cal_outcome    = cal_result;
    fine_outcome   = fine_result;
    loop_runs_away = runs_away;
    prbs_clean     = clean;
    signal_present = 1'b1;
    loop_code      = 8'd90;
    repeat (3) @(negedge clk2g);
    visited      = {};
    cal_wrong    = 0;
    codes_wrong  = 0;
    cause_wrong  = 0;
    starts_wrong = 0;
    band_starts  = 0;
    retrains     = 0;
    rst_n = 1'b1;
    repeat (2) @(negedge clk2g);
    sampled = 1'b1;
    resumed = resume_strap;
  endtask

  task automatic expect_end(input string name, input logic [3:0] final_state, input logic [3:0] final_cause);
    check(state == final_state && cause == final_cause,
          $sformatf("%s: ends in state %0d cause %0d (state %0d cause %0d)", name, final_state, final_cause,
                    state, cause));
    check(cal_wrong == 0 && codes_wrong == 0 && cause_wrong == 0 && starts_wrong == 0,
          $sformatf("%s: outputs follow the state (%0d cal, %0d codes, %0d cause or lock, %0d starts)", name,
                    cal_wrong, codes_wrong, cause_wrong, starts_wrong));
  endtask

  task automatic run_case(input string name, input bit resume_strap, input int band_result,
                          input int cal_result, input int fine_result, input bit runs_away,
                          input bit clean, input logic [3:0] final_state,
                          input logic [3:0] final_cause, input int cycles);
    begin_case(name, resume_strap, band_result, cal_result, fine_result, runs_away, clean);
    repeat (cycles) @(negedge clk2g);
    expect_end(name, final_state, final_cause);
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

  // Wait at most a number of cycles for a state
  task automatic wait_state(input logic [3:0] wanted, input int limit, output int waited);
    waited = 0;
    while (state != wanted && waited < limit) begin
      @(negedge clk2g);
      waited++;
    end
  endtask

  // Wait for LOCKED and let the path record it
  task automatic wait_lock();
    int waited;
    wait_state(LOCKED, 1500, waited);
    repeat (2) @(negedge clk2g);
  endtask

  // Pulse one sign of a lost lock for a cycle
  localparam int SIGN_QUIET = 0;
  localparam int SIGN_NOISY = 1;
  localparam int SIGN_SYNC  = 2;

  task automatic give_sign(input int sign);
    @(negedge clk2g);
    case (sign)
      SIGN_QUIET: watch_quiet = 1'b1;
      SIGN_NOISY: watch_noisy = 1'b1;
      default:    sync_lost   = 1'b1;
    endcase
    @(negedge clk2g);
    {watch_quiet, watch_noisy, sync_lost} = 3'b000;
  endtask

  // Train to LOCKED, or resume to TRACKING, and give one sign of a lost lock
  // The sequencer must drop the lock within three cycles of the pulse.
  task automatic lose_lock(input string name, input bit resume_strap, input int sign, input logic [3:0] lost_cause);
    int waited;
    logic [3:0] held;
    begin_case(name, resume_strap, OUTCOME_PASS, OUTCOME_PASS, OUTCOME_PASS, 1'b0, 1'b1);
    held = resume_strap ? TRACKING : LOCKED;
    wait_state(held, 1500, waited);
    repeat (20) @(negedge clk2g);
    check(state == held && watch && losses == 8'd0 && retrains == 0,
          $sformatf("%s: held in state %0d with watch high and no loss (%0d, %b, %0d)", name, held, state,
                    watch, losses));
    give_sign(sign);
    wait_state(SIGNAL_WAIT, 3, waited);
    check(state == SIGNAL_WAIT && cause == lost_cause && !locked,
          $sformatf("%s: SIGNAL_WAIT with cause %0d and locked low (state %0d cause %0d after %0d cycles)", name,
                    lost_cause, state, cause, waited));
    repeat (3) @(negedge clk2g);
    check(retrains == 1 && losses == 8'd1 && band_starts == (resume_strap ? 1 : 2),
          $sformatf("%s: one retrain pulse, losses 1, band search restarted (%0d, %0d, %0d starts)", name,
                    retrains, losses, band_starts));
  endtask

  int waited, starts_before;

  initial begin
    rst_n = 1'b0;

    run_case("train", 1'b0, OUTCOME_PASS, OUTCOME_PASS, OUTCOME_PASS, 1'b0, 1'b1, LOCKED, 4'd0, 1500);
    expect_path("train", " 0 1 2 3 4 5 6");
    check(spent[PHASE_SETTLE] >= PHASE_SETTLE_CYCLES && spent[PHASE_SETTLE] <= PHASE_SETTLE_CYCLES + 8,
          $sformatf("train: phase settle lasts %0d cycles", spent[PHASE_SETTLE]));
    check(spent[PRBS_CHECK] >= 64 && spent[PRBS_CHECK] <= 72,
          $sformatf("train: PRBS check ends after 64 clean words (%0d cycles)", spent[PRBS_CHECK]));
    check(losses == 8'd0 && retrains == 0, "train: no loss and no retrain");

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

    // The first training keeps FAILED, with no retrain and no further search
    begin_case("no signal is final", 1'b0, OUTCOME_FIRST, OUTCOME_PASS, OUTCOME_PASS, 1'b0, 1'b1);
    wait_state(FAILED, 400, waited);
    starts_before = band_starts;
    @(negedge clk2g) signal_seen = 1'b1;
    @(negedge clk2g) signal_seen = 1'b0;
    give_sign(SIGN_QUIET);
    repeat (300) @(negedge clk2g);
    expect_end("no signal is final", FAILED, 4'd2);
    expect_path("no signal is final", " 0 1 15");
    check(band_starts == starts_before && retrains == 0 && losses == 8'd0,
          $sformatf("no signal is final: no band search, retrain or loss after FAILED (%0d starts, %0d, %0d)",
                    band_starts - starts_before, retrains, losses));

    // Each sign ends the lock, and a retrain with check_pattern low skips PRBS_CHECK
    lose_lock("quiet window", 1'b0, SIGN_QUIET, SIGNAL_LOST);
    wait_lock();
    expect_end("quiet window", LOCKED, SIGNAL_LOST);
    expect_path("quiet window", " 0 1 2 3 4 5 6 8 1 2 3 4 6");
    check(losses == 8'd1 && retrains == 1, $sformatf("quiet window: relocked with losses 1 (%0d)", losses));

    lose_lock("noisy window", 1'b0, SIGN_NOISY, LOCK_LOST);
    wait_lock();
    expect_end("noisy window", LOCKED, LOCK_LOST);
    expect_path("noisy window", " 0 1 2 3 4 5 6 8 1 2 3 4 6");

    lose_lock("tracking ends", 1'b1, SIGN_NOISY, LOCK_LOST);
    wait_lock();
    expect_end("tracking ends", LOCKED, LOCK_LOST);
    expect_path("tracking ends", " 0 7 8 1 2 3 4 6");

    // Edge errors after fine has touched a rail in this lock blame the rail
    begin_case("noisy after a rail", 1'b0, OUTCOME_PASS, OUTCOME_PASS, OUTCOME_PASS, 1'b0, 1'b1);
    wait_state(LOCKED, 1500, waited);
    repeat (20) @(negedge clk2g);
    loop_code = 8'h00;
    repeat (8) @(negedge clk2g);
    loop_code = 8'd90;
    repeat (100) @(negedge clk2g);
    check(state == LOCKED, "noisy after a rail: a short touch keeps the lock");
    give_sign(SIGN_NOISY);
    wait_state(SIGNAL_WAIT, 3, waited);
    check(state == SIGNAL_WAIT && cause == FINE_HELD,
          $sformatf("noisy after a rail: SIGNAL_WAIT with FINE_HELD (state %0d cause %0d)", state, cause));
    wait_lock();
    repeat (20) @(negedge clk2g);
    give_sign(SIGN_NOISY);
    wait_state(SIGNAL_WAIT, 3, waited);
    check(state == SIGNAL_WAIT && cause == LOCK_LOST,
          $sformatf("noisy after a rail: the next lock starts clear of the touch, LOCK_LOST (state %0d cause %0d)",
                    state, cause));
    wait_lock();
    expect_end("noisy after a rail", LOCKED, LOCK_LOST);
    expect_path("noisy after a rail", " 0 1 2 3 4 5 6 8 1 2 3 4 6 8 1 2 3 4 6");

    // With check_pattern high a sync loss ends the lock and the retrain checks the pattern again
    check_pattern = 1'b1;
    lose_lock("sync lost", 1'b0, SIGN_SYNC, SYNC_LOST);
    wait_lock();
    expect_end("sync lost", LOCKED, SYNC_LOST);
    expect_path("sync lost", " 0 1 2 3 4 5 6 8 1 2 3 4 5 6");
    check(spent[PRBS_CHECK] >= 64 && spent[PRBS_CHECK] <= 72,
          $sformatf("sync lost: the retrain runs PRBS_CHECK for 64 clean words (%0d cycles)", spent[PRBS_CHECK]));
    check_pattern = 1'b0;

    begin_case("sync lost unchecked", 1'b0, OUTCOME_PASS, OUTCOME_PASS, OUTCOME_PASS, 1'b0, 1'b1);
    wait_state(LOCKED, 1500, waited);
    give_sign(SIGN_SYNC);
    repeat (200) @(negedge clk2g);
    expect_end("sync lost unchecked", LOCKED, 4'd0);
    expect_path("sync lost unchecked", " 0 1 2 3 4 5 6");
    check(losses == 8'd0 && retrains == 0, "sync lost unchecked: no loss with check_pattern low");

    // Fine on a rail for less than the hold keeps the lock, then a full hold ends it
    begin_case("fine held", 1'b0, OUTCOME_PASS, OUTCOME_PASS, OUTCOME_PASS, 1'b0, 1'b1);
    wait_state(LOCKED, 1500, waited);
    repeat (20) @(negedge clk2g);
    loop_code = 8'h00;
    repeat (RAIL_HOLD_CYCLES - 40) @(negedge clk2g);
    loop_code = 8'd90;
    repeat (10) @(negedge clk2g);
    check(state == LOCKED && losses == 8'd0, "fine held: a shorter hold at 0 keeps the lock");
    loop_code = 8'hff;
    wait_state(SIGNAL_WAIT, RAIL_HOLD_CYCLES + 100, waited);
    loop_code = 8'd90;
    check(state == SIGNAL_WAIT && cause == FINE_HELD,
          $sformatf("fine held: SIGNAL_WAIT with FINE_HELD (state %0d cause %0d)", state, cause));
    check(waited >= RAIL_HOLD_CYCLES && waited <= RAIL_HOLD_CYCLES + 8,
          $sformatf("fine held: lock ends %0d cycles after fine reaches 255 (hold %0d)", waited,
                    RAIL_HOLD_CYCLES));
    wait_lock();
    expect_end("fine held", LOCKED, FINE_HELD);
    expect_path("fine held", " 0 1 2 3 4 5 6 8 1 2 3 4 6");
    check(losses == 8'd1 && retrains == 1, $sformatf("fine held: losses 1 (%0d)", losses));

    // A failure in a retrain waits for the signal again instead of FAILED
    begin_case("retrain failure", 1'b0, OUTCOME_PASS, OUTCOME_PASS, OUTCOME_PASS, 1'b0, 1'b1);
    wait_state(LOCKED, 1500, waited);
    cal_outcome = OUTCOME_FIRST;
    give_sign(SIGN_QUIET);
    wait_state(OFFSET_CAL, 400, waited);
    wait_state(SIGNAL_WAIT, 400, waited);
    check(state == SIGNAL_WAIT && cause == 4'd3,
          $sformatf("retrain failure: EQOS_RAIL goes to SIGNAL_WAIT (state %0d cause %0d)", state, cause));
    cal_outcome = OUTCOME_PASS;
    wait_lock();
    expect_end("retrain failure", LOCKED, 4'd3);
    expect_path("retrain failure", " 0 1 2 3 4 5 6 8 1 2 8 1 2 3 4 6");
    check(losses == 8'd1 && retrains == 1, "retrain failure: a failed retrain is not another loss");

    // SIGNAL_WAIT restarts the band search on each no-signal answer and
    // moves on at signal_seen without another start
    begin_case("signal wait", 1'b0, OUTCOME_PASS, OUTCOME_PASS, OUTCOME_PASS, 1'b0, 1'b1);
    wait_state(LOCKED, 1500, waited);
    signal_present = 1'b0;
    starts_before  = band_starts;
    give_sign(SIGN_QUIET);
    repeat (4 * (RESPONSE_CYCLES + 2) + RESPONSE_CYCLES / 2) @(negedge clk2g);
    check(state == SIGNAL_WAIT && band_starts - starts_before == 5,
          $sformatf("signal wait: five band searches while no signal (state %0d, %0d starts)", state,
                    band_starts - starts_before));
    signal_present = 1'b1;
    waited = 0;
    while (signal_seen !== 1'b1 && waited < 2 * RESPONSE_CYCLES) begin
      @(negedge clk2g);
      waited++;
    end
    starts_before = band_starts;
    check(state == SIGNAL_WAIT, "signal wait: still waiting in the cycle of signal_seen");
    @(negedge clk2g);
    check(state == BAND_SEARCH, $sformatf("signal wait: BAND_SEARCH a cycle after signal_seen (%0d)", state));
    wait_lock();
    expect_end("signal wait", LOCKED, SIGNAL_LOST);
    check(band_starts == starts_before, "signal wait: no band search restarted after signal_seen");
    expect_path("signal wait", " 0 1 2 3 4 5 6 8 1 2 3 4 6");

    // The loss count saturates at 255
    begin_case("losses saturate", 1'b0, OUTCOME_PASS, OUTCOME_PASS, OUTCOME_PASS, 1'b0, 1'b1);
    for (int loss = 0; loss < 257; loss++) begin
      wait_state(LOCKED, 1500, waited);
      give_sign(SIGN_QUIET);
      wait_state(SIGNAL_WAIT, 3, waited);
      if (loss == 254) begin
        repeat (3) @(negedge clk2g);
        check(losses == 8'd255, $sformatf("losses saturate: 255 after 255 losses (%0d)", losses));
      end
    end
    repeat (3) @(negedge clk2g);
    expect_end("losses saturate", SIGNAL_WAIT, SIGNAL_LOST);
    check(losses == 8'd255 && retrains == 257,
          $sformatf("losses saturate: 257 retrain pulses, count holds 255 (%0d, %0d)", retrains, losses));

    finish_bench();
  end

endmodule
