// One AND between synthesised flops

module depth_gate (
  input  logic clk,
  input  logic rst_n,
  input  logic a,
  input  logic b,
  output logic y
);

  logic a_held, b_held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a_held <= 1'b0;
      b_held <= 1'b0;
      y      <= 1'b0;
    end else begin
      a_held <= a;
      b_held <= b;
      y      <= a_held & b_held;
    end
  end

endmodule
