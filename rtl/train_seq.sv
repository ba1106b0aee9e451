// Training sequencer

module train_seq #(
  parameter int FRACTION            = 12,
  parameter int RESET_LIMIT         = 64,
  parameter int BAND_SEARCH_LIMIT   = 16384,
  parameter int OFFSET_CAL_LIMIT    = 16384,
  parameter int FINE_SEARCH_LIMIT   = 131072,
  parameter int PHASE_SETTLE_CYCLES = 2048,
  parameter int PHASE_SETTLE_LIMIT  = 8192,
  parameter int PRBS_CHECK_LIMIT    = 16384,
  parameter int CLEAN_WORDS         = 64,
  parameter int RAIL_HOLD_CYCLES    = 1024
) (
  input  logic                clk2g,
  input  logic                rst_n,
  input  logic                sampled,
  input  logic                resumed,
  output logic                start_band,
  output logic                start_fine,
  input  logic                acq_done,
  input  logic                no_signal,
  input  logic                band_top,
  input  logic                fine_rail,
  input  logic                freq_check,
  input  logic                signal_seen,
  input  logic                watch_quiet,
  input  logic                watch_noisy,
  output logic                watch,
  input  logic [4:0]          acq_band,
  input  logic [7:0]          acq_fine,
  input  logic                force_high,
  input  logic                force_low,
  output logic                start_cal,
  input  logic                cal_done,
  input  logic                eqos_saturated,
  input  logic [7:0]          trim_saturated,
  input  logic [5:0]          cal_eqos,
  input  logic [39:0]         cal_trims,
  input  logic [7:0]          loop_fine,
  input  logic [7:0]          clean_words,
  input  logic                sync_lost,
  input  logic                check_pattern,
  output logic                prbs_enable,
  output logic                prbs_clear,
  output logic                track,
  output logic [7+FRACTION:0] start,
  output logic [4:0]          band,
  output logic [7:0]          fine,
  output logic [39:0]         trims,
  output logic [5:0]          eqos,
  output logic                cal,
  output logic [3:0]          state,
  output logic [3:0]          cause,
  output logic                locked,
  output logic                retrain,
  output logic [7:0]          losses
);

  localparam logic [3:0] RESET        = 4'd0;
  localparam logic [3:0] BAND_SEARCH  = 4'd1;
  localparam logic [3:0] OFFSET_CAL   = 4'd2;
  localparam logic [3:0] FINE_SEARCH  = 4'd3;
  localparam logic [3:0] PHASE_SETTLE = 4'd4;
  localparam logic [3:0] PRBS_CHECK   = 4'd5;
  localparam logic [3:0] LOCKED       = 4'd6;
  localparam logic [3:0] TRACKING     = 4'd7;
  localparam logic [3:0] SIGNAL_WAIT  = 4'd8;
  localparam logic [3:0] FAILED       = 4'd15;

  localparam logic [3:0] CAUSE_NONE          = 4'd0;
  localparam logic [3:0] CAUSE_BAND_TOP      = 4'd1;
  localparam logic [3:0] CAUSE_NO_SIGNAL     = 4'd2;
  localparam logic [3:0] CAUSE_EQOS_RAIL     = 4'd3;
  localparam logic [3:0] CAUSE_TRIM_RAIL     = 4'd4;
  localparam logic [3:0] CAUSE_FINE_RAIL     = 4'd5;
  localparam logic [3:0] CAUSE_FREQ_CHECK    = 4'd6;
  localparam logic [3:0] CAUSE_PRBS_TIMEOUT  = 4'd7;
  localparam logic [3:0] CAUSE_STATE_TIMEOUT = 4'd8;
  localparam logic [3:0] CAUSE_SIGNAL_LOST   = 4'd9;
  localparam logic [3:0] CAUSE_FINE_HELD     = 4'd10;
  localparam logic [3:0] CAUSE_SYNC_LOST     = 4'd11;
  localparam logic [3:0] CAUSE_LOCK_LOST     = 4'd12;

  // Time each state in units of four cycles
  // The first unit after entry can be short, so a limit counts one unit more
  // and a state never times out before its number of cycles.
  localparam int TIMER_WIDTH = 16;

  function automatic logic [TIMER_WIDTH-1:0] quarters(input int cycles);
    quarters = TIMER_WIDTH'((cycles + 3) / 4 + 1);
  endfunction

  logic [1:0]             phase;
  logic                   quarter;
  logic [TIMER_WIDTH-1:0] timer, limit;
  logic                   timed_out, settle_done, expired, settled;
  logic [3:0]             next_state, next_cause, last_state;
  logic                   entering;

  assign entering = state != last_state;

  // Restart the timer a cycle after each state change, and hide the flags
  // of the state before in that cycle
  assign expired = timed_out && !entering;
  assign settled = settle_done && !entering;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      phase   <= '0;
      quarter <= 1'b0;
    end else begin
      phase   <= phase + 2'd1;
      quarter <= (phase == 2'd2);
    end
  end

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      timer       <= '0;
      timed_out   <= 1'b0;
      settle_done <= 1'b0;
    end else if (entering) begin
      timer       <= '0;
      timed_out   <= 1'b0;
      settle_done <= 1'b0;
    end else begin
      if (quarter)
        timer <= timer + 1'b1;
      timed_out   <= timed_out || (timer == limit);
      settle_done <= settle_done || (timer == quarters(PHASE_SETTLE_CYCLES));
    end
  end

  // Pick the time-out of a state
  function automatic logic [TIMER_WIDTH-1:0] limit_of(input logic [3:0] current);
    case (current)
      RESET:        limit_of = quarters(RESET_LIMIT);
      BAND_SEARCH:  limit_of = quarters(BAND_SEARCH_LIMIT);
      OFFSET_CAL:   limit_of = quarters(OFFSET_CAL_LIMIT);
      FINE_SEARCH:  limit_of = quarters(FINE_SEARCH_LIMIT);
      PHASE_SETTLE: limit_of = quarters(PHASE_SETTLE_LIMIT);
      PRBS_CHECK:   limit_of = quarters(PRBS_CHECK_LIMIT);
      default:      limit_of = '1;
    endcase
  endfunction

  // Step through the states
  logic loop_on_rail;

  assign loop_on_rail = (loop_fine == 8'h00) || (loop_fine == 8'hff);

  // Time fine on a rail while the lane is locked, in units of four cycles
  localparam int RAIL_UNITS = RAIL_HOLD_CYCLES / 4;
  localparam int RAIL_WIDTH = $clog2(RAIL_UNITS + 1);

  logic [RAIL_WIDTH-1:0] rail_units;
  logic                  rail_held;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      rail_units <= '0;
      rail_held  <= 1'b0;
    end else if (!watch || !loop_on_rail) begin
      rail_units <= '0;
      rail_held  <= 1'b0;
    end else begin
      if (quarter && !rail_held)
        rail_units <= rail_units + 1'b1;
      rail_held <= rail_held || (rail_units == RAIL_WIDTH'(RAIL_UNITS));
    end
  end

  // Note a rail touched since lock, because clocks that slip off a railed
  // loop give the same edge errors as noise
  logic rail_touched;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n)
      rail_touched <= 1'b0;
    else
      rail_touched <= watch && (rail_touched || loop_on_rail);
  end

  // Gather the signs that end lock, each registered on its own
  logic       lost;
  logic [3:0] lost_cause;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      lost       <= 1'b0;
      lost_cause <= CAUSE_NONE;
    end else begin
      lost <= watch_quiet || watch_noisy || rail_held || (sync_lost && check_pattern);
      if (watch_quiet)
        lost_cause <= CAUSE_SIGNAL_LOST;
      else if (rail_held || (watch_noisy && rail_touched))
        lost_cause <= CAUSE_FINE_HELD;
      else if (watch_noisy)
        lost_cause <= CAUSE_LOCK_LOST;
      else
        lost_cause <= CAUSE_SYNC_LOST;
    end
  end

  // Wait for the signal instead of failing once a lock has been lost, and
  // lock on the settled phase in a retrain unless the host checks the pattern,
  // because the far end may send mission data by then
  logic       retraining, lock_ending;
  logic [3:0] fail_state, settled_state;

  assign lock_ending   = entering && (last_state == LOCKED || last_state == TRACKING);
  assign fail_state    = retraining ? SIGNAL_WAIT : FAILED;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n)
      settled_state <= PRBS_CHECK;
    else
      settled_state <= (retraining && !check_pattern) ? LOCKED : PRBS_CHECK;
  end

  // Fail a finished block on its first flag, then on its second, or move on
  function automatic logic [7:0] block_outcome(input logic first_flag, input logic [3:0] first_cause,
                                               input logic second_flag, input logic [3:0] second_cause,
                                               input logic [3:0] onward, input logic [3:0] failure);
    if (first_flag)
      block_outcome = {failure, first_cause};
    else if (second_flag)
      block_outcome = {failure, second_cause};
    else
      block_outcome = {onward, CAUSE_NONE};
  endfunction

  always_comb begin
    next_state = state;
    next_cause = CAUSE_NONE;
    case (state)
      RESET:
        if (sampled)
          next_state = resumed ? TRACKING : BAND_SEARCH;
        else if (expired)
          {next_state, next_cause} = {fail_state, CAUSE_STATE_TIMEOUT};
      BAND_SEARCH:
        if (acq_done)
          {next_state, next_cause} = block_outcome(no_signal, CAUSE_NO_SIGNAL,
                                                   band_top, CAUSE_BAND_TOP, OFFSET_CAL, fail_state);
        else if (expired)
          {next_state, next_cause} = {fail_state, CAUSE_STATE_TIMEOUT};
      OFFSET_CAL:
        if (cal_done)
          {next_state, next_cause} = block_outcome(eqos_saturated, CAUSE_EQOS_RAIL,
                                                   |trim_saturated, CAUSE_TRIM_RAIL, FINE_SEARCH, fail_state);
        else if (expired)
          {next_state, next_cause} = {fail_state, CAUSE_STATE_TIMEOUT};
      FINE_SEARCH:
        if (acq_done)
          {next_state, next_cause} = block_outcome(fine_rail, CAUSE_FINE_RAIL,
                                                   freq_check, CAUSE_FREQ_CHECK, PHASE_SETTLE, fail_state);
        else if (expired)
          {next_state, next_cause} = {fail_state, CAUSE_STATE_TIMEOUT};
      PHASE_SETTLE:
        if (settled && !loop_on_rail)
          next_state = settled_state;
        else if (expired)
          {next_state, next_cause} = {fail_state, CAUSE_STATE_TIMEOUT};
      PRBS_CHECK:
        if (clean_words >= 8'(CLEAN_WORDS))
          next_state = LOCKED;
        else if (expired)
          {next_state, next_cause} = {fail_state, CAUSE_PRBS_TIMEOUT};

      // Leave lock on a quiet or noisy window, fine held on a rail, or lost
      // sync while the host asks for the pattern to be checked
      LOCKED, TRACKING:
        if (lost)
          next_state = SIGNAL_WAIT;

      // Search again once the samplers toggle with the trims at both extremes
      SIGNAL_WAIT:
        if (signal_seen)
          next_state = BAND_SEARCH;
      default:
        next_state = state;
    endcase
  end

  // Drive each block's start and enables a cycle after its state begins
  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      state       <= RESET;
      last_state  <= RESET;
      cause       <= CAUSE_NONE;
      limit       <= quarters(RESET_LIMIT);
      start_band  <= 1'b0;
      start_cal   <= 1'b0;
      start_fine  <= 1'b0;
      prbs_clear  <= 1'b0;
      prbs_enable <= 1'b0;
      track       <= 1'b0;
      cal         <= 1'b0;
      watch       <= 1'b0;
      retrain     <= 1'b0;
      retraining  <= 1'b0;
      losses      <= '0;
    end else begin
      state       <= next_state;
      limit       <= limit_of(state);
      last_state  <= state;
      start_band  <= (entering && (state == SIGNAL_WAIT || (state == BAND_SEARCH && last_state == RESET)))
                  || (state == SIGNAL_WAIT && acq_done && no_signal);
      start_cal   <= entering && state == OFFSET_CAL;
      start_fine  <= entering && state == FINE_SEARCH;
      prbs_clear  <= entering && (state == PRBS_CHECK || state == TRACKING
                                  || (state == LOCKED && last_state == PHASE_SETTLE));
      prbs_enable <= state == PRBS_CHECK || state == LOCKED || state == TRACKING;
      track       <= state == PHASE_SETTLE || state == PRBS_CHECK || state == LOCKED;
      cal         <= state == OFFSET_CAL;
      watch       <= state == LOCKED || state == TRACKING;
      retrain     <= lock_ending;
      if (retrain) begin
        retraining <= 1'b1;
        if (losses != 8'hff)
          losses <= losses + 8'd1;
      end
      if (lost && (state == LOCKED || state == TRACKING))
        cause <= lost_cause;
      else if (next_cause != CAUSE_NONE)
        cause <= next_cause;
    end
  end

  assign locked = (state == LOCKED) || (state == TRACKING);

  // Drive the analog codes
  // The loop loads its start code while track is low, so its output already
  // equals the acquired fine code when tracking begins.
  assign start = {acq_fine, 1'b1, (FRACTION-1)'(0)};
  assign band  = acq_band;
  assign fine  = track ? loop_fine : acq_fine;
  assign eqos  = cal_eqos;
  assign trims = force_high ? {8{5'b01111}} : (force_low ? {8{5'b10000}} : cal_trims);

endmodule
