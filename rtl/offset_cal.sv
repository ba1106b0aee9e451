// Offset calibration

module offset_cal #(
  parameter int SETTLE_CYCLES = 64,
  parameter int DECISIONS     = 256
) (
  input  logic        clk2g,
  input  logic        rst_n,
  input  logic [15:0] q,
  input  logic        start,
  output logic [5:0]  eqos,
  output logic [39:0] trims,
  output logic        done,
  output logic        eqos_saturated,
  output logic [7:0]  trim_saturated
);

  localparam int EQOS_CYCLES = DECISIONS / 8;
  localparam int TRIM_CYCLES = DECISIONS / 2;
  localparam int HALF        = DECISIONS / 2;
  localparam int ONES_WIDTH  = $clog2(DECISIONS + 1);

  // Pick the decisions of the sampler or samplers under calibration
  logic [15:0] mask, picked;
  logic [11:0] quarters;
  logic [3:0]  cycle_ones;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      picked     <= '0;
      quarters   <= '0;
      cycle_ones <= '0;
    end else begin
      picked <= q & mask;
      for (int k = 0; k < 4; k++)
        quarters[3*k +: 3] <= 3'(picked[4*k]) + 3'(picked[4*k+1])
                            + 3'(picked[4*k+2]) + 3'(picked[4*k+3]);
      cycle_ones <= 4'(quarters[2:0]) + 4'(quarters[5:3]) + 4'(quarters[8:6]) + 4'(quarters[11:9]);
    end
  end

  // Calibration steps
  typedef enum logic [2:0] {
    CAL_IDLE, CAL_SETTLE, CAL_COUNT, CAL_JUDGE, CAL_DECIDE
  } cal_t;

  cal_t                  step;
  logic                  on_eqos;
  logic [2:0]            sampler;
  logic [5:0]            trial, trial_bit;
  logic [7:0]            span;
  logic                  span_last;
  logic [ONES_WIDTH-1:0] ones;
  logic                  ones_above;
  logic [5:0]            eqos_code;
  logic [39:0]           trim_codes;

  // Keep a bit unless the ones density rises above half
  // A positive eqos and a positive trim both raise the density.
  logic       keep;
  logic [5:0] settled, final_code;
  logic       on_rail;

  assign keep       = !ones_above;
  assign settled    = keep ? trial : (trial & ~trial_bit);
  assign final_code = on_eqos ? settled : {1'b0, settled[4:0]};
  assign on_rail    = on_eqos ? (settled == 6'd0 || settled == 6'd63)
                              : (settled[4:0] == 5'd0 || settled[4:0] == 5'd31);

  // Show the codes in two's complement
  assign eqos = {~eqos_code[5], eqos_code[4:0]};

  for (genvar index = 0; index < 8; index++) begin : trim_out
    assign trims[5*index +: 5] = {~trim_codes[5*index+4], trim_codes[5*index +: 4]};
  end

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      step           <= CAL_IDLE;
      on_eqos        <= 1'b0;
      sampler        <= '0;
      trial          <= '0;
      trial_bit      <= '0;
      span           <= '0;
      span_last      <= 1'b0;
      ones           <= '0;
      ones_above     <= 1'b0;
      mask           <= '0;
      eqos_code      <= 6'b100000;
      trim_codes     <= {8{5'b10000}};
      done           <= 1'b0;
      eqos_saturated <= 1'b0;
      trim_saturated <= '0;
    end else begin
      span_last <= (span == 8'd1);
      done      <= 1'b0;
      case (step)
        CAL_IDLE:
          if (start) begin
            on_eqos        <= 1'b1;
            sampler        <= '0;
            trial          <= 6'b100000;
            trial_bit      <= 6'b100000;
            eqos_code      <= 6'b100000;
            trim_codes     <= {8{5'b10000}};
            mask           <= 16'h5555;
            eqos_saturated <= 1'b0;
            trim_saturated <= '0;
            span           <= 8'(SETTLE_CYCLES - 1);
            step           <= CAL_SETTLE;
          end

        // Wait for the new code to reach the decisions
        CAL_SETTLE: begin
          span <= span - 8'd1;
          if (span_last) begin
            span <= on_eqos ? 8'(EQOS_CYCLES - 1) : 8'(TRIM_CYCLES - 1);
            ones <= '0;
            step <= CAL_COUNT;
          end
        end

        // Count the ones over the decisions of one step
        CAL_COUNT: begin
          span <= span - 8'd1;
          ones <= ones + ONES_WIDTH'(cycle_ones);
          if (span_last)
            step <= CAL_JUDGE;
        end

        CAL_JUDGE: begin
          ones_above <= ones > ONES_WIDTH'(HALF);
          step       <= CAL_DECIDE;
        end

        // Settle the trial bit, then try the next one or move on
        CAL_DECIDE: begin
          span <= 8'(SETTLE_CYCLES - 1);
          step <= CAL_SETTLE;
          if (!trial_bit[0]) begin
            trial     <= settled | (trial_bit >> 1);
            trial_bit <= trial_bit >> 1;
            if (on_eqos)
              eqos_code <= settled | (trial_bit >> 1);
            else
              trim_codes[5*sampler +: 5] <= settled[4:0] | trial_bit[5:1];
          end else begin
            if (on_eqos) begin
              eqos_code      <= final_code;
              eqos_saturated <= on_rail;
            end else begin
              trim_codes[5*sampler +: 5] <= final_code[4:0];
              trim_saturated[sampler]    <= on_rail;
            end
            trial     <= 6'b010000;
            trial_bit <= 6'b010000;
            if (on_eqos) begin
              on_eqos <= 1'b0;
              sampler <= 3'd0;
              mask    <= 16'h0101;
            end else if (sampler == 3'd7) begin
              done <= 1'b1;
              step <= CAL_IDLE;
            end else begin
              sampler <= sampler + 3'd1;
              mask    <= {mask[14:0], mask[15]};
            end
          end
        end

        default:
          step <= CAL_IDLE;
      endcase
    end
  end

endmodule
