// Alexander phase detector

module cdr_pd (
  input  logic              clk2g,
  input  logic              rst_n,
  input  logic [15:0]       q,
  output logic signed [4:0] vote_sum,
  output logic [3:0]        early_count,
  output logic [3:0]        late_count
);

  // Keep the last edge and data bit for the pair that spans two cycles
  logic [1:0] tail;
  logic       primed;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      tail   <= '0;
      primed <= 1'b0;
    end else begin
      tail   <= q[15:14];
      primed <= 1'b1;
    end
  end

  // Vote each bit pair
  // Pair 7 closes on the next cycle's q0, so it is counted with the pairs
  // of that cycle. This keeps q_prev out of the vote logic and saves a stage.
  logic [7:0] early, late;

  for (genvar j = 0; j < 8; j++) begin : pair
    wire earlier  = (j == 7) ? tail[0] : q[2*j];
    wire edge_bit = (j == 7) ? tail[1] : q[2*j+1];
    wire later    = (j == 7) ? q[0]    : q[2*j+2];
    wire counted  = (j == 7) ? primed  : 1'b1;

    assign late[j]  = counted && (earlier != later) && (edge_bit == later);
    assign early[j] = counted && (earlier != later) && (edge_bit == earlier);
  end

  // Count each half of the cycle
  logic [2:0] early_low, early_high, late_low, late_high;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      early_low  <= '0;
      early_high <= '0;
      late_low   <= '0;
      late_high  <= '0;
    end else begin
      early_low  <= 3'(early[0]) + 3'(early[1]) + 3'(early[2]) + 3'(early[3]);
      early_high <= 3'(early[4]) + 3'(early[5]) + 3'(early[6]) + 3'(early[7]);
      late_low   <= 3'(late[0]) + 3'(late[1]) + 3'(late[2]) + 3'(late[3]);
      late_high  <= 3'(late[4]) + 3'(late[5]) + 3'(late[6]) + 3'(late[7]);
    end
  end

  // Combine the halves
  logic [3:0] early_total, late_total;

  assign early_total = 4'(early_low) + 4'(early_high);
  assign late_total  = 4'(late_low) + 4'(late_high);

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      early_count <= '0;
      late_count  <= '0;
      vote_sum    <= '0;
    end else begin
      early_count <= early_total;
      late_count  <= late_total;
      vote_sum    <= $signed({1'b0, late_total}) - $signed({1'b0, early_total});
    end
  end

endmodule
