// RX16 lane logic

module rx_digital #(
  parameter int FRACTION = 12
) (
  input  logic                clk2g,
  input  logic                rst_n,
  input  logic                resume,
  input  logic [15:0]         q,
  input  logic [4:0]          preset_band,
  input  logic [7+FRACTION:0] preset_fine,
  input  logic [39:0]         preset_trims,
  input  logic [3:0]          preset_boost,
  input  logic [3:0]          preset_kp,
  input  logic [3:0]          preset_ki,
  output logic [4:0]          band,
  output logic [7:0]          fine,
  output logic [39:0]         trims,
  output logic [7:0]          lvl,
  output logic                cal,
  output logic [7:0]          early_count,
  output logic [7:0]          late_count,
  output logic [31:0]         word,
  output logic                word_valid,
  output logic                word_clk
);

  // Synchronise the reset release
  logic [1:0] reset_sync;
  logic       lane_rst_n;

  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign lane_rst_n = reset_sync[1];

  // Deserialise the data
  rx_deser deser (
    .clk2g      (clk2g),
    .rst_n      (lane_rst_n),
    .q          (q),
    .word       (word),
    .word_valid (word_valid),
    .word_clk   (word_clk)
  );

  // Detect phase
  logic signed [4:0] vote_sum;
  logic [3:0]        cycle_early, cycle_late;

  cdr_pd detector (
    .clk2g       (clk2g),
    .rst_n       (lane_rst_n),
    .q           (q),
    .vote_sum    (vote_sum),
    .early_count (cycle_early),
    .late_count  (cycle_late)
  );

  // Sample the resume straps
  logic                track;
  logic [7+FRACTION:0] start;
  logic [3:0]          kp, ki;
  logic [3:0]          boost;
  logic [7:0]          loop_fine;

  rx_resume #(.FRACTION(FRACTION)) resume_port (
    .clk2g        (clk2g),
    .rst_n        (lane_rst_n),
    .resume       (resume),
    .preset_band  (preset_band),
    .preset_fine  (preset_fine),
    .preset_trims (preset_trims),
    .preset_boost (preset_boost),
    .preset_kp    (preset_kp),
    .preset_ki    (preset_ki),
    .loop_fine    (loop_fine),
    .track        (track),
    .start        (start),
    .kp           (kp),
    .ki           (ki),
    .band         (band),
    .fine         (fine),
    .trims        (trims),
    .boost        (boost),
    .cal          (cal)
  );

  // Filter the votes into the fine code
  cdr_loop #(.FRACTION(FRACTION)) loop_filter (
    .clk2g    (clk2g),
    .rst_n    (lane_rst_n),
    .track    (track),
    .start    (start),
    .kp       (kp),
    .ki       (ki),
    .vote_sum (vote_sum),
    .fine     (loop_fine)
  );

  // Map boost to eq levels
  rx_boost boost_map (
    .boost (boost),
    .lvl   (lvl)
  );

  // Tally the votes since reset release, saturating at 255
  logic [8:0] early_next, late_next;

  assign early_next = 9'(early_count) + 9'(cycle_early);
  assign late_next  = 9'(late_count) + 9'(cycle_late);

  always_ff @(posedge clk2g or negedge lane_rst_n) begin
    if (!lane_rst_n) begin
      early_count <= '0;
      late_count  <= '0;
    end else begin
      early_count <= early_next[8] ? 8'hff : early_next[7:0];
      late_count  <= late_next[8] ? 8'hff : late_next[7:0];
    end
  end

endmodule
