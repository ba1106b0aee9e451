// Boost code to eq cell levels

module rx_boost (
  input  logic [3:0] boost,
  output logic [7:0] lvl
);

  logic [3:0] limited;

  // Saturate codes above 12
  assign limited = (boost > 4'd12) ? 4'd12 : boost;

  // Raise one cell a step in rotation, first cell first
  for (genvar index = 0; index < 4; index++) begin : cell_level
    assign lvl[2*index +: 2] = 2'((limited + 4'(3 - index)) >> 2);
  end

endmodule
