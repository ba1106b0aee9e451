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

  // Sum the votes over a four-cycle window
  logic [1:0]        position;
  logic signed [6:0] partial, window, window_next;
  logic              window_ready;

  assign window_next = ((position == 2'd0) ? 7'sd0 : partial) + 7'(vote_sum);

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      position     <= '0;
      partial      <= '0;
      window       <= '0;
      window_ready <= 1'b0;
    end else if (!track) begin
      position     <= '0;
      partial      <= '0;
      window       <= '0;
      window_ready <= 1'b0;
    end else begin
      position     <= position + 2'd1;
      partial      <= window_next;
      window_ready <= (position == 2'd3);
      if (position == 2'd3)
        window <= window_next;
    end
  end

  // Multiply the window by two gain bits at a time
  function automatic logic signed [8:0] pair_product(input logic [1:0] gain,
                                                     input logic signed [6:0] votes);
    logic signed [8:0] single;
    single = 9'(votes);
    return (gain[0] ? single : 9'sd0) + (gain[1] ? (single <<< 1) : 9'sd0);
  endfunction

  logic signed [8:0] proportional_low, proportional_high;
  logic signed [8:0] integral_low, integral_high;
  logic              pairs_ready;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      proportional_low  <= '0;
      proportional_high <= '0;
      integral_low      <= '0;
      integral_high     <= '0;
      pairs_ready       <= 1'b0;
    end else begin
      proportional_low  <= pair_product(kp[1:0], window);
      proportional_high <= pair_product(kp[3:2], window);
      integral_low      <= pair_product(ki[1:0], window);
      integral_high     <= pair_product(ki[3:2], window);
      pairs_ready       <= window_ready;
    end
  end

  // Combine the pairs
  // The proportional term is a quarter of kp times the window, rounded toward
  // zero, so the bias of 3 for a negative window is added here with the pairs.
  logic signed [10:0] proportional_product, integral_product;
  logic signed [10:0] proportional_biased;
  logic               product_ready;

  assign proportional_biased = 11'(proportional_low) + (11'(proportional_high) <<< 2)
                             + (window[6] ? 11'sd3 : 11'sd0);

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      proportional_product <= '0;
      integral_product     <= '0;
      product_ready        <= 1'b0;
    end else begin
      proportional_product <= proportional_biased;
      integral_product     <= 11'(integral_low) + (11'(integral_high) <<< 2);
      product_ready        <= pairs_ready;
    end
  end

  // Add the integral product to the fraction
  // A window moves the integrator by less than one code, so the carry out of
  // the fraction becomes a single step of the integer part a cycle later.
  // The rail flags saturate the fraction in the same stage.
  logic [FRACTION-1:0]        fraction;
  logic [7:0]                 integer_part;
  logic                       at_top, at_bottom;
  logic signed [FRACTION+1:0] fraction_sum;
  logic                       carry, borrow;
  logic                       step_up, step_down, step_ready;

  assign fraction_sum = $signed({2'b00, fraction}) + (FRACTION+2)'(integral_product);
  assign borrow       = fraction_sum[FRACTION+1];
  assign carry        = !fraction_sum[FRACTION+1] && fraction_sum[FRACTION];

  // Scale the proportional product by a quarter
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [10:0] proportional_rounded;
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [8:0]  proportional_quarter, proportional;

  assign proportional_rounded = proportional_product >>> 2;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      fraction             <= '0;
      step_up              <= 1'b0;
      step_down            <= 1'b0;
      step_ready           <= 1'b0;
      proportional_quarter <= '0;
    end else if (!track) begin
      fraction             <= start[FRACTION-1:0];
      step_up              <= 1'b0;
      step_down            <= 1'b0;
      step_ready           <= 1'b0;
      proportional_quarter <= '0;
    end else if (product_ready) begin
      if (carry && at_top)
        fraction <= '1;
      else if (borrow && at_bottom)
        fraction <= '0;
      else
        fraction <= fraction_sum[FRACTION-1:0];
      step_up              <= carry && !at_top;
      step_down            <= borrow && !at_bottom;
      step_ready           <= 1'b1;
      proportional_quarter <= proportional_rounded[8:0];
    end else begin
      step_up    <= 1'b0;
      step_down  <= 1'b0;
      step_ready <= 1'b0;
    end
  end

  // Step the integer part together with the new proportional term
  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      integer_part <= '0;
      proportional <= '0;
      at_top       <= 1'b0;
      at_bottom    <= 1'b1;
    end else if (!track) begin
      integer_part <= start[7+FRACTION:FRACTION];
      proportional <= '0;
      at_top       <= (start[7+FRACTION:FRACTION] == 8'hff);
      at_bottom    <= (start[7+FRACTION:FRACTION] == 8'h00);
    end else begin
      if (step_up)
        integer_part <= integer_part + 8'd1;
      else if (step_down)
        integer_part <= integer_part - 8'd1;
      if (step_ready)
        proportional <= proportional_quarter;
      at_top    <= (integer_part == 8'hff);
      at_bottom <= (integer_part == 8'h00);
    end
  end

  // Add both paths and clamp to the code range
  logic signed [9:0] code_sum;

  assign code_sum = $signed({2'b00, integer_part}) + 10'(proportional);

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n)
      fine <= '0;
    else if (code_sum[9])
      fine <= '0;
    else if (code_sum[8])
      fine <= '1;
    else
      fine <= code_sum[7:0];
  end

endmodule
