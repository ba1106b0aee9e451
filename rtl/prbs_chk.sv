// PRBS7 checker

module prbs_chk #(
  parameter int LOSS_WORDS = 8
) (
  input  logic        clk2g,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        clear,
  input  logic [31:0] word,
  input  logic        word_valid,
  output logic [15:0] error_count,
  output logic        synchronised,
  output logic [7:0]  clean_words,
  output logic        sync_lost,
  output logic [7:0]  sync_losses
);

  // Extend the last seven bits by the recurrence b[n] = b[n-6] ^ b[n-7]
  // Bit 0 of the history is the oldest of the seven, as in the word.
  function automatic logic [31:0] reference(input logic [6:0] history);
    logic [38:0] bits;
    bits[6:0] = history;
    for (int n = 7; n < 39; n++)
      bits[n] = bits[n-6] ^ bits[n-7];
    reference = bits[38:7];
  endfunction

  // Check each bit against the history, or against the reference once synchronised
  logic [6:0]  state;
  logic        primed;
  logic [31:0] reference_bits, self_errors;
  logic [38:0] received;

  assign reference_bits = reference(state);
  assign received       = {word, state};

  for (genvar n = 0; n < 32; n++) begin : self_check
    assign self_errors[n] = received[n+7] ^ received[n+1] ^ received[n];
  end

  logic [31:0] error_bits;
  logic        checked, checked_locked, checked_primed;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      state          <= '0;
      primed         <= 1'b0;
      error_bits     <= '0;
      checked        <= 1'b0;
      checked_locked <= 1'b0;
      checked_primed <= 1'b0;
    end else if (clear) begin
      state          <= '0;
      primed         <= 1'b0;
      error_bits     <= '0;
      checked        <= 1'b0;
      checked_locked <= 1'b0;
      checked_primed <= 1'b0;
    end else begin
      checked <= enable && word_valid;
      if (enable && word_valid) begin
        primed         <= 1'b1;
        checked_locked <= synchronised;
        checked_primed <= primed;
        if (synchronised) begin
          error_bits <= word ^ reference_bits;
          state      <= reference_bits[31:25];
        end else begin
          error_bits <= self_errors;
          state      <= word[31:25];
        end
      end
    end
  end

  // Count the wrong bits in eighths and flag a clean word
  logic [23:0] eighths;
  logic        any_error, tail_nonzero, counted, counted_locked, counted_primed;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      eighths        <= '0;
      any_error      <= 1'b0;
      tail_nonzero   <= 1'b0;
      counted        <= 1'b0;
      counted_locked <= 1'b0;
      counted_primed <= 1'b0;
    end else if (clear) begin
      eighths        <= '0;
      any_error      <= 1'b0;
      tail_nonzero   <= 1'b0;
      counted        <= 1'b0;
      counted_locked <= 1'b0;
      counted_primed <= 1'b0;
    end else begin
      counted <= checked;
      if (checked) begin
        for (int k = 0; k < 8; k++)
          eighths[3*k +: 3] <= 3'(error_bits[4*k]) + 3'(error_bits[4*k+1])
                             + 3'(error_bits[4*k+2]) + 3'(error_bits[4*k+3]);
        any_error      <= |error_bits;
        tail_nonzero   <= |state;
        counted_locked <= checked_locked;
        counted_primed <= checked_primed;
      end
    end
  end

  // Synchronise on a clean word whose history holds a one
  // An all-zero history satisfies the recurrence too, so a stuck-at-zero
  // input must not synchronise the checker.
  logic [15:0] pairs;
  logic        summed, summed_locked;
  logic [$clog2(LOSS_WORDS+1)-1:0] bad_words;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      synchronised  <= 1'b0;
      clean_words   <= '0;
      bad_words     <= '0;
      pairs         <= '0;
      summed        <= 1'b0;
      summed_locked <= 1'b0;
      sync_lost     <= 1'b0;
    end else if (clear) begin
      synchronised  <= 1'b0;
      clean_words   <= '0;
      bad_words     <= '0;
      pairs         <= '0;
      summed        <= 1'b0;
      summed_locked <= 1'b0;
      sync_lost     <= 1'b0;
    end else begin
      summed    <= counted;
      sync_lost <= 1'b0;
      if (counted) begin
        for (int k = 0; k < 4; k++)
          pairs[4*k +: 4] <= 4'(eighths[6*k +: 3]) + 4'(eighths[6*k+3 +: 3]);
        summed_locked <= counted_locked;
        if (!counted_locked) begin
          synchronised <= counted_primed && !any_error && tail_nonzero;
          clean_words  <= '0;
          bad_words    <= '0;
        end else if (any_error) begin
          clean_words <= '0;
          if (32'(bad_words) == LOSS_WORDS - 1) begin
            synchronised <= 1'b0;
            sync_lost    <= 1'b1;
            bad_words    <= '0;
          end else begin
            bad_words <= bad_words + 1'b1;
          end
        end else begin
          bad_words   <= '0;
          clean_words <= (clean_words == 8'hff) ? 8'hff : clean_words + 8'd1;
        end
      end
    end
  end

  // Count the losses of sync, kept through a clear so that a retrain never hides one
  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n)
      sync_losses <= '0;
    else if (sync_lost && sync_losses != 8'hff)
      sync_losses <= sync_losses + 8'd1;
  end

  // Add the word's errors to the saturating count in two halves
  // The count is published a cycle after the high half takes the carry, so
  // a reader never sees the low half ahead of it.
  logic [5:0] word_errors;
  logic       totalled;
  logic [7:0] errors_low, errors_high;
  logic       errors_carry, carried, finished, saturated;
  logic [8:0] low_sum;

  assign low_sum = 9'(errors_low) + 9'(word_errors);

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      word_errors  <= '0;
      totalled     <= 1'b0;
      errors_low   <= '0;
      errors_high  <= '0;
      errors_carry <= 1'b0;
      carried      <= 1'b0;
      finished     <= 1'b0;
      saturated    <= 1'b0;
      error_count  <= '0;
    end else if (clear) begin
      word_errors  <= '0;
      totalled     <= 1'b0;
      errors_low   <= '0;
      errors_high  <= '0;
      errors_carry <= 1'b0;
      carried      <= 1'b0;
      finished     <= 1'b0;
      saturated    <= 1'b0;
      error_count  <= '0;
    end else begin
      totalled <= summed && summed_locked;
      if (summed)
        word_errors <= 6'(pairs[3:0]) + 6'(pairs[7:4]) + 6'(pairs[11:8]) + 6'(pairs[15:12]);
      carried <= totalled;
      if (totalled) begin
        errors_low   <= low_sum[7:0];
        errors_carry <= low_sum[8];
      end
      if (carried) begin
        if (errors_carry && errors_high == 8'hff)
          saturated <= 1'b1;
        errors_high  <= errors_high + 8'(errors_carry);
        errors_carry <= 1'b0;
      end
      finished <= carried;
      if (finished)
        error_count <= saturated ? 16'hffff : {errors_high, errors_low};
    end
  end

endmodule
