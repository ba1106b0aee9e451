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
  parameter int CLEAN_WORDS         = 64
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
  output logic                locked
);

  localparam logic [3:0] RESET        = 4'd0;
  localparam logic [3:0] BAND_SEARCH  = 4'd1;
  localparam logic [3:0] OFFSET_CAL   = 4'd2;
  localparam logic [3:0] FINE_SEARCH  = 4'd3;
  localparam logic [3:0] PHASE_SETTLE = 4'd4;
  localparam logic [3:0] PRBS_CHECK   = 4'd5;
  localparam logic [3:0] LOCKED       = 4'd6;
  localparam logic [3:0] TRACKING     = 4'd7;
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
  logic                   expired, settled;
  logic [3:0]             next_state, next_cause;
  logic                   changing;

  assign changing = next_state != state;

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
      timer   <= '0;
      expired <= 1'b0;
      settled <= 1'b0;
    end else if (changing) begin
      timer   <= '0;
      expired <= 1'b0;
      settled <= 1'b0;
    end else begin
      if (quarter)
        timer <= timer + 1'b1;
      expired <= expired || (timer == limit);
      settled <= settled || (timer == quarters(PHASE_SETTLE_CYCLES));
    end
  end

  // Pick the time-out of the next state
  function automatic logic [TIMER_WIDTH-1:0] limit_of(input logic [3:0] next);
    case (next)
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

  // Fail a finished block on its first flag, then on its second, or move on
  function automatic logic [7:0] block_outcome(input logic first_flag, input logic [3:0] first_cause,
                                               input logic second_flag, input logic [3:0] second_cause,
                                               input logic [3:0] onward);
    if (first_flag)
      block_outcome = {FAILED, first_cause};
    else if (second_flag)
      block_outcome = {FAILED, second_cause};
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
          {next_state, next_cause} = {FAILED, CAUSE_STATE_TIMEOUT};
      BAND_SEARCH:
        if (acq_done)
          {next_state, next_cause} = block_outcome(no_signal, CAUSE_NO_SIGNAL,
                                                   band_top, CAUSE_BAND_TOP, OFFSET_CAL);
        else if (expired)
          {next_state, next_cause} = {FAILED, CAUSE_STATE_TIMEOUT};
      OFFSET_CAL:
        if (cal_done)
          {next_state, next_cause} = block_outcome(eqos_saturated, CAUSE_EQOS_RAIL,
                                                   |trim_saturated, CAUSE_TRIM_RAIL, FINE_SEARCH);
        else if (expired)
          {next_state, next_cause} = {FAILED, CAUSE_STATE_TIMEOUT};
      FINE_SEARCH:
        if (acq_done)
          {next_state, next_cause} = block_outcome(fine_rail, CAUSE_FINE_RAIL,
                                                   freq_check, CAUSE_FREQ_CHECK, PHASE_SETTLE);
        else if (expired)
          {next_state, next_cause} = {FAILED, CAUSE_STATE_TIMEOUT};
      PHASE_SETTLE:
        if (settled && !loop_on_rail)
          next_state = PRBS_CHECK;
        else if (expired)
          {next_state, next_cause} = {FAILED, CAUSE_STATE_TIMEOUT};
      PRBS_CHECK:
        if (clean_words >= 8'(CLEAN_WORDS))
          next_state = LOCKED;
        else if (expired)
          {next_state, next_cause} = {FAILED, CAUSE_PRBS_TIMEOUT};
      default:
        next_state = state;
    endcase
  end

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      state       <= RESET;
      cause       <= CAUSE_NONE;
      limit       <= quarters(RESET_LIMIT);
      start_band  <= 1'b0;
      start_cal   <= 1'b0;
      start_fine  <= 1'b0;
      prbs_clear  <= 1'b0;
      prbs_enable <= 1'b0;
      track       <= 1'b0;
      cal         <= 1'b0;
    end else begin
      state       <= next_state;
      limit       <= limit_of(next_state);
      start_band  <= changing && next_state == BAND_SEARCH;
      start_cal   <= changing && next_state == OFFSET_CAL;
      start_fine  <= changing && next_state == FINE_SEARCH;
      prbs_clear  <= changing && (next_state == PRBS_CHECK || next_state == TRACKING);
      prbs_enable <= next_state == PRBS_CHECK || next_state == LOCKED || next_state == TRACKING;
      track       <= next_state == PHASE_SETTLE || next_state == PRBS_CHECK || next_state == LOCKED;
      cal         <= next_state == OFFSET_CAL;
      if (changing && next_state == FAILED)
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
