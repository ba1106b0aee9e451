// Frequency acquisition

module freq_acq #(
  parameter int GAP_CYCLES      = 32,
  parameter int NO_SIGNAL_COUNT = 128,
  parameter int NOISY_COUNT     = 16
) (
  input  logic        clk2g,
  input  logic        rst_n,
  input  logic [15:0] q,
  input  logic        start_band,
  input  logic        start_fine,
  input  logic        watch,
  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic        force_high,
  output logic        force_low,
  output logic        done,
  output logic        no_signal,
  output logic        band_top,
  output logic        fine_rail,
  output logic        freq_check,
  output logic        signal_seen,
  output logic        watch_quiet,
  output logic        watch_noisy
);

  localparam int SHORT_CYCLES   = 254;
  localparam int LONG_CYCLES    = 16 * SHORT_CYCLES;
  localparam int TARGET         = 1024;
  localparam int LONG_TARGET    = 16 * TARGET;
  localparam int TOLERANCE      = 2;
  localparam int LONG_TOLERANCE = 16 * TOLERANCE;

  // Mark transitions in the stream q0, q1 ... q15, next q0
  logic        last_bit, last_data;
  logic [15:0] changes;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      last_bit  <= 1'b0;
      last_data <= 1'b0;
      changes   <= '0;
    end else begin
      last_bit  <= q[15];
      last_data <= q[14];
      changes   <= {q[15:1] ^ q[14:0], q[0] ^ last_bit};
    end
  end

  // Mark edge samples that differ from two equal data neighbours
  // An open eye never gives one, whatever the data, while sampler noise
  // with no signal gives many. Edge k of the previous cycle closes on q0.
  logic [7:0] glitches;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      glitches <= '0;
    end else begin
      for (int k = 0; k < 7; k++)
        glitches[k] <= (q[2*k] == q[2*k+2]) && (q[2*k+1] != q[2*k]);
      glitches[7] <= (last_data == q[0]) && (last_bit != q[0]);
    end
  end

  // Count them in quarters, then per cycle
  logic [11:0] quarters;
  logic [4:0]  cycle_transitions;
  logic [5:0]  glitch_halves;
  logic [3:0]  cycle_glitches;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      quarters          <= '0;
      cycle_transitions <= '0;
      glitch_halves     <= '0;
      cycle_glitches    <= '0;
    end else begin
      for (int k = 0; k < 2; k++)
        glitch_halves[3*k +: 3] <= 3'(glitches[4*k]) + 3'(glitches[4*k+1])
                                 + 3'(glitches[4*k+2]) + 3'(glitches[4*k+3]);
      cycle_glitches    <= 4'(glitch_halves[2:0]) + 4'(glitch_halves[5:3]);
      for (int k = 0; k < 4; k++)
        quarters[3*k +: 3] <= 3'(changes[4*k]) + 3'(changes[4*k+1])
                            + 3'(changes[4*k+2]) + 3'(changes[4*k+3]);
      cycle_transitions <= 5'(quarters[2:0]) + 5'(quarters[5:3])
                         + 5'(quarters[8:6]) + 5'(quarters[11:9]);
    end
  end

  // Window engine
  // The accumulator keeps a 6-bit low part and passes its carry to the
  // 10-bit high part a cycle later, which keeps the add within one stage.
  typedef enum logic [2:0] {
    ENGINE_IDLE, ENGINE_GAP, ENGINE_COUNT, ENGINE_FLUSH, ENGINE_COMPARE
  } engine_t;

  engine_t     engine;
  logic        measure, measured, long_window;
  logic [11:0] span;
  logic        span_last;
  logic [5:0]  count_low;
  logic [9:0]  count_high;
  logic        count_carry;
  logic [15:0] count;
  logic        above, exact, in_range, quiet, noisy;
  logic [6:0]  low_sum;
  logic [5:0]  glitch_low;
  logic [9:0]  glitch_high;
  logic        glitch_carry;
  logic [15:0] glitch_count;
  logic [6:0]  glitch_sum;
  logic        abort;

  assign count        = {count_high, count_low};
  assign low_sum      = 7'(count_low) + 7'(cycle_transitions);
  assign glitch_count = {glitch_high, glitch_low};
  assign glitch_sum   = 7'(glitch_low) + 7'(cycle_glitches);

  // Drop a window in flight when a search starts
  assign abort = start_band || start_fine;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      engine       <= ENGINE_IDLE;
      span         <= '0;
      span_last    <= 1'b0;
      count_low    <= '0;
      count_high   <= '0;
      count_carry  <= 1'b0;
      glitch_low   <= '0;
      glitch_high  <= '0;
      glitch_carry <= 1'b0;
      measured     <= 1'b0;
      above        <= 1'b0;
      exact        <= 1'b0;
      in_range     <= 1'b0;
      quiet        <= 1'b0;
      noisy        <= 1'b0;
    end else begin
      span_last <= (span == 12'd1);
      measured  <= 1'b0;
      if (abort)
        engine <= ENGINE_IDLE;
      else case (engine)
        ENGINE_IDLE:
          if (measure) begin
            engine <= ENGINE_GAP;
            span   <= 12'(GAP_CYCLES - 1);
          end
        ENGINE_GAP: begin
          span <= span - 12'd1;
          if (span_last) begin
            engine      <= ENGINE_COUNT;
            span        <= long_window ? 12'(LONG_CYCLES - 1) : 12'(SHORT_CYCLES - 1);
            count_low    <= '0;
            count_high   <= '0;
            count_carry  <= 1'b0;
            glitch_low   <= '0;
            glitch_high  <= '0;
            glitch_carry <= 1'b0;
          end
        end
        ENGINE_COUNT: begin
          span         <= span - 12'd1;
          count_low    <= low_sum[5:0];
          count_carry  <= low_sum[6];
          count_high   <= count_high + 10'(count_carry);
          glitch_low   <= glitch_sum[5:0];
          glitch_carry <= glitch_sum[6];
          glitch_high  <= glitch_high + 10'(glitch_carry);
          if (span_last)
            engine <= ENGINE_FLUSH;
        end
        ENGINE_FLUSH: begin
          count_high   <= count_high + 10'(count_carry);
          count_carry  <= 1'b0;
          glitch_high  <= glitch_high + 10'(glitch_carry);
          glitch_carry <= 1'b0;
          engine       <= ENGINE_COMPARE;
        end
        ENGINE_COMPARE: begin
          if (long_window) begin
            above  <= count > 16'(LONG_TARGET);
            exact  <= count == 16'(LONG_TARGET);
            in_range <= count >= 16'(LONG_TARGET - LONG_TOLERANCE)
                   && count <= 16'(LONG_TARGET + LONG_TOLERANCE);
          end else begin
            above  <= count > 16'(TARGET);
            exact  <= count == 16'(TARGET);
            in_range <= count >= 16'(TARGET - TOLERANCE) && count <= 16'(TARGET + TOLERANCE);
          end
          quiet    <= count < 16'(NO_SIGNAL_COUNT);
          noisy    <= glitch_count >= 16'(NOISY_COUNT);
          measured <= 1'b1;
          engine   <= ENGINE_IDLE;
        end
        default:
          engine <= ENGINE_IDLE;
      endcase
    end
  end

  // Search control
  typedef enum logic [3:0] {
    SEARCH_IDLE, SEARCH_QUIET_HIGH, SEARCH_QUIET_LOW, SEARCH_BAND, SEARCH_BIT, SEARCH_RAIL,
    SEARCH_CHECK, SEARCH_TOP, SEARCH_WATCH
  } search_t;

  search_t    search;
  logic [7:0] trial_bit;
  logic       stepped;
  logic [7:0] settled;

  // Keep the trial bit while the DCO still runs slow
  assign settled = above ? fine : (fine & ~trial_bit);

  // Find a fine code outside the middle half of its range, and a band beside it
  logic outer_low, outer_high, recentre;

  assign outer_low  = fine[7:6] == 2'b00;
  assign outer_high = fine[7:6] == 2'b11;
  assign recentre   = !stepped && ((outer_low && band != 5'd0) || (outer_high && band != 5'd31));

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      search      <= SEARCH_IDLE;
      band        <= '0;
      fine        <= '0;
      trial_bit   <= '0;
      stepped     <= 1'b0;
      long_window <= 1'b0;
      measure     <= 1'b0;
      force_high  <= 1'b0;
      force_low   <= 1'b0;
      done        <= 1'b0;
      no_signal   <= 1'b0;
      band_top    <= 1'b0;
      fine_rail   <= 1'b0;
      freq_check  <= 1'b0;
      signal_seen <= 1'b0;
      watch_quiet <= 1'b0;
      watch_noisy <= 1'b0;
    end else begin
      measure     <= 1'b0;
      done        <= 1'b0;
      signal_seen <= 1'b0;
      watch_quiet <= 1'b0;
      watch_noisy <= 1'b0;

      // Start a search from any state, so a lost lock can retrain at once
      if (start_band) begin
        band        <= '0;
        fine        <= '0;
        no_signal   <= 1'b0;
        band_top    <= 1'b0;
        fine_rail   <= 1'b0;
        freq_check  <= 1'b0;
        long_window <= 1'b0;
        force_high  <= 1'b1;
        force_low   <= 1'b0;
        measure     <= 1'b1;
        search      <= SEARCH_QUIET_HIGH;
      end else if (start_fine) begin
        fine        <= 8'h80;
        trial_bit   <= 8'h80;
        stepped     <= 1'b0;
        fine_rail   <= 1'b0;
        freq_check  <= 1'b0;
        long_window <= 1'b0;
        force_high  <= 1'b0;
        force_low   <= 1'b0;
        measure     <= 1'b1;
        search      <= SEARCH_BIT;
      end else case (search)
        SEARCH_IDLE:
          if (watch) begin
            long_window <= 1'b0;
            measure     <= 1'b1;
            search      <= SEARCH_WATCH;
          end

        // Measure back-to-back windows while the lane is locked
        SEARCH_WATCH:
          if (measured) begin
            watch_quiet <= quiet;
            watch_noisy <= noisy;
            measure     <= watch;
            if (!watch)
              search <= SEARCH_IDLE;
          end else if (!watch && !measure) begin
            search <= SEARCH_IDLE;
          end

        // Check that the samplers toggle with the trims at both extremes
        SEARCH_QUIET_HIGH:
          if (measured) begin
            force_high <= 1'b0;
            if (quiet) begin
              no_signal <= 1'b1;
              done      <= 1'b1;
              search    <= SEARCH_IDLE;
            end else begin
              force_low <= 1'b1;
              measure   <= 1'b1;
              search    <= SEARCH_QUIET_LOW;
            end
          end
        SEARCH_QUIET_LOW:
          if (measured) begin
            force_low <= 1'b0;
            if (quiet) begin
              no_signal <= 1'b1;
              band      <= '0;
              done      <= 1'b1;
              search    <= SEARCH_IDLE;
            end else begin
              signal_seen <= 1'b1;
              measure     <= 1'b1;
              search      <= SEARCH_BAND;
            end
          end

        // Step band up until the count falls to the target, then take the band below
        SEARCH_BAND:
          if (measured) begin
            if (!above) begin
              band   <= (band == 5'd0) ? 5'd0 : band - 5'd1;
              done   <= 1'b1;
              search <= SEARCH_IDLE;
            end else if (band == 5'd31) begin
              fine    <= 8'hff;
              measure <= 1'b1;
              search  <= SEARCH_TOP;
            end else begin
              band    <= band + 5'd1;
              measure <= 1'b1;
            end
          end

        // Keep band 31 if its top fine code reaches the rate
        SEARCH_TOP:
          if (measured) begin
            fine     <= '0;
            band_top <= above;
            done     <= 1'b1;
            search   <= SEARCH_IDLE;
          end
        // Decide one fine bit, on 16 windows when one window reads the target
        SEARCH_BIT:
          if (measured) begin
            if (exact && !long_window) begin
              long_window <= 1'b1;
              measure     <= 1'b1;
            end else if (trial_bit[0]) begin
              fine   <= settled;
              search <= SEARCH_RAIL;
            end else begin
              fine        <= settled | (trial_bit >> 1);
              trial_bit   <= trial_bit >> 1;
              long_window <= |trial_bit[4:1];
              measure     <= 1'b1;
            end
          end

        // Step band once toward the middle when fine ends outside the middle half
        // A fine range spans about two band steps, so the band beside it holds
        // the rate near mid-range and a drift after lock cannot reach a rail.
        SEARCH_RAIL:
          if (recentre) begin
            band        <= outer_low ? band - 5'd1 : band + 5'd1;
            stepped     <= 1'b1;
            fine        <= 8'h80;
            trial_bit   <= 8'h80;
            long_window <= 1'b0;
            measure     <= 1'b1;
            search      <= SEARCH_BIT;
          end else if (fine == 8'h00 || fine == 8'hff) begin
            fine_rail <= 1'b1;
            done      <= 1'b1;
            search    <= SEARCH_IDLE;
          end else begin
            long_window <= 1'b1;
            measure     <= 1'b1;
            search      <= SEARCH_CHECK;
          end

        // Check the final count on 16 windows
        SEARCH_CHECK:
          if (measured) begin
            freq_check <= !in_range;
            done       <= 1'b1;
            search     <= SEARCH_IDLE;
          end

        default:
          search <= SEARCH_IDLE;
      endcase
    end
  end

endmodule
