// Data deserialiser

module rx_deser (
  input  logic        clk2g,
  input  logic        rst_n,
  input  logic [15:0] q,
  output logic [31:0] word,
  output logic        word_valid,
  output logic        word_clk
);

  logic [7:0]  data;
  logic [23:0] gathered;
  logic [1:0]  phase;

  // Pick the data bits in time order
  always_comb begin
    for (int j = 0; j < 8; j++)
      data[j] = q[2*j];
  end

  // Gather four cycles, earliest bits lowest
  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      gathered   <= '0;
      phase      <= '0;
      word       <= '0;
      word_valid <= 1'b0;
      word_clk   <= 1'b0;
    end else begin
      gathered   <= {data, gathered[23:8]};
      phase      <= phase + 2'd1;
      word_valid <= (phase == 2'd3);
      word_clk   <= (phase == 2'd1) || (phase == 2'd2);
      if (phase == 2'd3)
        word <= {data, gathered};
    end
  end

endmodule
