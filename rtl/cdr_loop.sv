// Second-order bang-bang loop filter

module cdr_loop #(
  parameter int FRACTION = 12
) (
  input  logic                clk2g,
  input  logic                rst_n,
  input  logic                track,
  input  logic [7+FRACTION:0] start,
  input  logic [3:0]          kp,
  input  logic [3:0]          ki,
  input  logic signed [4:0]   vote_sum,
  output logic [7:0]          fine
);

  localparam int SUM = FRACTION + 2;
  // Split the fraction add one bit below the middle, because the low half
  // also carries the 3:2 compressor and read ten levels at the middle.
  localparam int LOW = SUM / 2 - 1;
  localparam int HIGH = SUM - LOW;

  // Mark each window's last cycle
  logic [1:0] position;
  logic       closing;
  logic [2:0] closing_delayed;

  assign closing = track && (position == 2'd3);

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      position        <= '0;
      closing_delayed <= '0;
    end else if (!track) begin
      position        <= '0;
      closing_delayed <= '0;
    end else begin
      position        <= position + 2'd1;
      closing_delayed <= {closing_delayed[1:0], closing};
    end
  end

  // Hold the gains' odd multiples
  // The gains are static while the loop tracks, so a vote's product is a
  // table lookup and not a multiply. Entry k holds gain * (2k - 7).
  logic [7:0][7:0] proportional_odd, integral_odd;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      proportional_odd <= '0;
      integral_odd     <= '0;
    end else begin
      for (int k = 0; k < 8; k++) begin
        proportional_odd[k] <= 8'($signed({4'b0, kp}) * (2 * k - 7));
        integral_odd[k]     <= 8'($signed({4'b0, ki}) * (2 * k - 7));
      end
    end
  end

  // Look up a vote's product
  function automatic logic signed [7:0] product(input logic signed [4:0] votes,
                                                input logic [7:0][7:0] odd);
    case (votes)
      -5'sd8:  product = $signed(odd[3]) <<< 3;
      -5'sd7:  product = $signed(odd[0]);
      -5'sd6:  product = $signed(odd[2]) <<< 1;
      -5'sd5:  product = $signed(odd[1]);
      -5'sd4:  product = $signed(odd[3]) <<< 2;
      -5'sd3:  product = $signed(odd[2]);
      -5'sd2:  product = $signed(odd[3]) <<< 1;
      -5'sd1:  product = $signed(odd[3]);
      5'sd1:   product = $signed(odd[4]);
      5'sd2:   product = $signed(odd[4]) <<< 1;
      5'sd3:   product = $signed(odd[5]);
      5'sd4:   product = $signed(odd[4]) <<< 2;
      5'sd5:   product = $signed(odd[6]);
      5'sd6:   product = $signed(odd[5]) <<< 1;
      5'sd7:   product = $signed(odd[7]);
      5'sd8:   product = $signed(odd[4]) <<< 3;
      default: product = 8'sd0;
    endcase
  endfunction

  // Slide the two, three and four cycle sums
  // No adder waits for a window to start. The window's last cycle picks the
  // sums up on the edges that follow it.
  logic signed [4:0] vote_earlier;
  logic signed [5:0] vote_pair;
  logic signed [6:0] vote_triple, vote_window;
  logic signed [7:0] proportional_vote, proportional_earlier;
  logic signed [7:0] integral_vote, integral_earlier;
  logic signed [8:0] proportional_pair, integral_pair;
  logic signed [9:0] proportional_triple, integral_triple;
  logic signed [9:0] proportional_window;

  assign vote_window         = vote_triple + 7'(vote_sum);
  assign proportional_window = proportional_triple + 10'(proportional_vote);

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      vote_earlier         <= '0;
      vote_pair            <= '0;
      vote_triple          <= '0;
      proportional_vote    <= '0;
      proportional_earlier <= '0;
      proportional_pair    <= '0;
      proportional_triple  <= '0;
      integral_vote        <= '0;
      integral_earlier     <= '0;
      integral_pair        <= '0;
      integral_triple      <= '0;
    end else begin
      vote_earlier         <= vote_sum;
      vote_pair            <= 6'(vote_earlier) + 6'(vote_sum);
      vote_triple          <= 7'(vote_pair) + 7'(vote_sum);
      proportional_vote    <= product(vote_sum, proportional_odd);
      proportional_earlier <= proportional_vote;
      proportional_pair    <= 9'(proportional_earlier) + 9'(proportional_vote);
      proportional_triple  <= 10'(proportional_pair) + 10'(proportional_vote);
      integral_vote        <= product(vote_sum, integral_odd);
      integral_earlier     <= integral_vote;
      integral_pair        <= 9'(integral_earlier) + 9'(integral_vote);
      integral_triple      <= 10'(integral_pair) + 10'(integral_vote);
    end
  end

  // Quarter the proportional window
  // P rounds toward zero. The rounding flag takes the window's sign from the
  // votes, a cycle ahead of the product, so the code adders start from flops.
  logic              window_negative, round_up;
  logic signed [7:0] proportional;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      window_negative <= 1'b0;
      round_up        <= 1'b0;
      proportional    <= '0;
    end else begin
      window_negative <= (vote_window < 7'sd0);
      round_up        <= window_negative && (proportional_window[1:0] != 2'd0);
      proportional    <= proportional_window[9:2];
    end
  end

  // Add ki * W to the fraction
  // A whole fraction add is deeper than a cycle. It starts in carry-save
  // form, and the low half resolves in this stage and the high half in the next.
  logic [FRACTION-1:0] fraction;
  logic [SUM-1:0]      addend_fraction, addend_triple, addend_vote;
  logic [SUM-1:0]      partial_sum, partial_carry;
  logic [LOW:0]        low_sum;
  logic [LOW-1:0]      fraction_low, fraction_low_delayed;
  logic                low_carry;
  logic [HIGH-1:0]     high_sum, high_carry, fraction_high;

  assign addend_fraction = SUM'(fraction);
  assign addend_triple   = SUM'(integral_triple);
  assign addend_vote     = SUM'(integral_vote);
  assign partial_sum     = addend_fraction ^ addend_triple ^ addend_vote;
  assign partial_carry   = {(addend_fraction[SUM-2:0] & addend_triple[SUM-2:0])
                          | (addend_fraction[SUM-2:0] & addend_vote[SUM-2:0])
                          | (addend_triple[SUM-2:0] & addend_vote[SUM-2:0]), 1'b0};
  assign low_sum         = {1'b0, partial_sum[LOW-1:0]} + {1'b0, partial_carry[LOW-1:0]};

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      fraction_low         <= '0;
      low_carry            <= 1'b0;
      high_sum             <= '0;
      high_carry           <= '0;
      fraction_low_delayed <= '0;
      fraction_high        <= '0;
    end else begin
      fraction_low         <= low_sum[LOW-1:0];
      low_carry            <= low_sum[LOW];
      high_sum             <= partial_sum[SUM-1:LOW];
      high_carry           <= partial_carry[SUM-1:LOW];
      fraction_low_delayed <= fraction_low;
      fraction_high        <= high_sum + high_carry + HIGH'(low_carry);
    end
  end

  // Add P to each integer candidate
  logic [7:0]        integer_part, integer_plus, integer_minus;
  logic              at_top, at_bottom;
  logic signed [9:0] code_hold, code_up, code_down;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      code_hold <= '0;
      code_up   <= '0;
      code_down <= '0;
    end else begin
      code_hold <= $signed({2'b00, integer_part}) + 10'(proportional) + 10'(round_up);
      code_up   <= $signed({2'b00, integer_plus}) + 10'(proportional) + 10'(round_up);
      code_down <= $signed({2'b00, integer_minus}) + 10'(proportional) + 10'(round_up);
    end
  end

  // Clamp a code to the fine range
  function automatic logic [7:0] clamp(input logic signed [9:0] code);
    if (code[9])
      clamp = 8'h00;
    else if (code[8])
      clamp = 8'hff;
    else
      clamp = code[7:0];
  endfunction

  // Step the integrator and load fine
  logic [SUM-1:0] fraction_sum;
  logic           over, under, step_up, step_down;

  assign fraction_sum = {fraction_high, fraction_low_delayed};
  assign under        = fraction_sum[SUM-1];
  assign over         = !fraction_sum[SUM-1] && fraction_sum[FRACTION];
  assign step_up      = over && !at_top;
  assign step_down    = under && !at_bottom;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      fraction     <= '0;
      integer_part <= '0;
      fine         <= '0;
    end else if (!track) begin
      fraction     <= start[FRACTION-1:0];
      integer_part <= start[7+FRACTION:FRACTION];
      fine         <= start[7+FRACTION:FRACTION];
    end else if (closing_delayed[2]) begin
      if (over && at_top)
        fraction <= '1;
      else if (under && at_bottom)
        fraction <= '0;
      else
        fraction <= fraction_sum[FRACTION-1:0];
      if (step_up) begin
        integer_part <= integer_plus;
        fine         <= clamp(code_up);
      end else if (step_down) begin
        integer_part <= integer_minus;
        fine         <= clamp(code_down);
      end else begin
        fine         <= clamp(code_hold);
      end
    end
  end

  // Track the integer's neighbours and rails
  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      integer_plus  <= 8'd1;
      integer_minus <= 8'hff;
      at_top        <= 1'b0;
      at_bottom     <= 1'b1;
    end else begin
      integer_plus  <= integer_part + 8'd1;
      integer_minus <= integer_part - 8'd1;
      at_top        <= (integer_part == 8'hff);
      at_bottom     <= (integer_part == 8'h00);
    end
  end

endmodule
