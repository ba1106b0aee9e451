// RX16 lane logic

module rx_digital #(
  parameter int FRACTION = 12,
  parameter int KP_HIGH  = 4,
  parameter int KI_HIGH  = 4
) (
  input  logic                clk2g,
  input  logic                rst_n,
  input  logic                resume,
  input  logic [15:0]         q,
  input  logic [4:0]          preset_band,
  input  logic [7+FRACTION:0] preset_fine,
  input  logic [39:0]         preset_trims,
  input  logic [5:0]          preset_eqos,
  input  logic [3:0]          preset_boost,
  input  logic [3:0]          preset_kp,
  input  logic [3:0]          preset_ki,
  input  logic                pclk,
  input  logic                presetn,
  input  logic                psel,
  input  logic                penable,
  input  logic                pwrite,
  input  logic [7:0]          paddr,
  input  logic [31:0]         pwdata,
  output logic [4:0]          band,
  output logic [7:0]          fine,
  output logic [39:0]         trims,
  output logic [5:0]          eqos,
  output logic [7:0]          lvl,
  output logic                cal,
  output logic [7:0]          early_count,
  output logic [7:0]          late_count,
  output logic [31:0]         word,
  output logic                word_valid,
  output logic                word_clk,
  output logic [31:0]         prdata,
  output logic                pready,
  output logic                pslverr,
  output logic [3:0]          state,
  output logic [3:0]          cause,
  output logic                locked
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

  // Host registers
  logic [3:0]  config_boost, config_kp, config_ki;
  logic        check_pattern;
  logic [7:0]  trim_saturated;
  logic        eqos_saturated;
  logic [15:0] error_count;
  logic        synchronised;
  logic [7:0]  sync_losses, losses;
  logic        sampled, resumed, training;
  logic [3:0]  kp, ki;
  logic [3:0]  boost;

  rx_regs #(.KP_HIGH(KP_HIGH), .KI_HIGH(KI_HIGH)) registers (
    .pclk           (pclk),
    .presetn        (presetn),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .paddr          (paddr),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .pready         (pready),
    .pslverr        (pslverr),
    .clk2g          (clk2g),
    .config_boost   (config_boost),
    .config_kp      (config_kp),
    .config_ki      (config_ki),
    .check_pattern  (check_pattern),
    .running        (sampled),
    .boost_in_use   (boost),
    .kp_in_use      (kp),
    .ki_in_use      (ki),
    .state          (state),
    .cause          (cause),
    .locked         (locked),
    .losses         (losses),
    .band           (band),
    .fine           (fine),
    .eqos           (eqos),
    .trims          (trims),
    .trim_saturated (trim_saturated),
    .eqos_saturated (eqos_saturated),
    .error_count    (error_count),
    .synchronised   (synchronised),
    .sync_losses    (sync_losses)
  );

  // Sample the resume straps or the configuration
  logic                resume_track, retrain;
  logic [7+FRACTION:0] resume_start;
  logic [7:0]          loop_fine;
  logic [4:0]          resume_band;
  logic [7:0]          resume_fine;
  logic [39:0]         resume_trims;
  logic [5:0]          resume_eqos;

  rx_resume #(.FRACTION(FRACTION), .KP_HIGH(KP_HIGH), .KI_HIGH(KI_HIGH)) resume_port (
    .clk2g        (clk2g),
    .rst_n        (lane_rst_n),
    .resume       (resume),
    .preset_band  (preset_band),
    .preset_fine  (preset_fine),
    .preset_trims (preset_trims),
    .preset_eqos  (preset_eqos),
    .preset_boost (preset_boost),
    .preset_kp    (preset_kp),
    .preset_ki    (preset_ki),
    .config_boost (config_boost),
    .config_kp    (config_kp),
    .config_ki    (config_ki),
    .loop_fine    (loop_fine),
    .retrain      (retrain),
    .sampled      (sampled),
    .resumed      (resumed),
    .track        (resume_track),
    .start        (resume_start),
    .kp           (kp),
    .ki           (ki),
    .band         (resume_band),
    .fine         (resume_fine),
    .trims        (resume_trims),
    .eqos         (resume_eqos),
    .boost        (boost)
  );

  assign training = sampled && !resumed;

  // Acquire the frequency
  logic       start_band, start_fine, acq_done;
  logic       no_signal, band_top, fine_rail, freq_check;
  logic       watch, signal_seen, watch_quiet, watch_noisy;
  logic [4:0] acq_band;
  logic [7:0] acq_fine;
  logic       force_high, force_low;

  freq_acq acquisition (
    .clk2g       (clk2g),
    .rst_n       (lane_rst_n),
    .q           (q),
    .start_band  (start_band),
    .start_fine  (start_fine),
    .watch       (watch),
    .band        (acq_band),
    .fine        (acq_fine),
    .force_high  (force_high),
    .force_low   (force_low),
    .done        (acq_done),
    .no_signal   (no_signal),
    .band_top    (band_top),
    .fine_rail   (fine_rail),
    .freq_check  (freq_check),
    .signal_seen (signal_seen),
    .watch_quiet (watch_quiet),
    .watch_noisy (watch_noisy)
  );

  // Calibrate the offsets
  logic        start_cal, cal_done;
  logic [5:0]  cal_eqos;
  logic [39:0] cal_trims;

  offset_cal calibration (
    .clk2g          (clk2g),
    .rst_n          (lane_rst_n),
    .q              (q),
    .start          (start_cal),
    .eqos           (cal_eqos),
    .trims          (cal_trims),
    .done           (cal_done),
    .eqos_saturated (eqos_saturated),
    .trim_saturated (trim_saturated)
  );

  // Check the PRBS7 word
  logic       prbs_enable, prbs_clear, sync_lost;
  logic [7:0] clean_words;

  prbs_chk prbs_checker (
    .clk2g        (clk2g),
    .rst_n        (lane_rst_n),
    .enable       (prbs_enable),
    .clear        (prbs_clear),
    .word         (word),
    .word_valid   (word_valid),
    .error_count  (error_count),
    .synchronised (synchronised),
    .clean_words  (clean_words),
    .sync_lost    (sync_lost),
    .sync_losses  (sync_losses)
  );

  // Sequence the training
  logic                seq_track, seq_cal;
  logic [7+FRACTION:0] seq_start;
  logic [4:0]          seq_band;
  logic [7:0]          seq_fine;
  logic [39:0]         seq_trims;
  logic [5:0]          seq_eqos;

  train_seq #(.FRACTION(FRACTION)) sequencer (
    .clk2g          (clk2g),
    .rst_n          (lane_rst_n),
    .sampled        (sampled),
    .resumed        (resumed),
    .start_band     (start_band),
    .start_fine     (start_fine),
    .acq_done       (acq_done),
    .no_signal      (no_signal),
    .band_top       (band_top),
    .fine_rail      (fine_rail),
    .freq_check     (freq_check),
    .signal_seen    (signal_seen),
    .watch_quiet    (watch_quiet),
    .watch_noisy    (watch_noisy),
    .watch          (watch),
    .acq_band       (acq_band),
    .acq_fine       (acq_fine),
    .force_high     (force_high),
    .force_low      (force_low),
    .start_cal      (start_cal),
    .cal_done       (cal_done),
    .eqos_saturated (eqos_saturated),
    .trim_saturated (trim_saturated),
    .cal_eqos       (cal_eqos),
    .cal_trims      (cal_trims),
    .loop_fine      (loop_fine),
    .clean_words    (clean_words),
    .sync_lost      (sync_lost),
    .check_pattern  (check_pattern),
    .prbs_enable    (prbs_enable),
    .prbs_clear     (prbs_clear),
    .track          (seq_track),
    .start          (seq_start),
    .band           (seq_band),
    .fine           (seq_fine),
    .trims          (seq_trims),
    .eqos           (seq_eqos),
    .cal            (seq_cal),
    .state          (state),
    .cause          (cause),
    .locked         (locked),
    .retrain        (retrain),
    .losses         (losses)
  );

  // Filter the votes into the fine code
  logic                loop_track;
  logic [7+FRACTION:0] loop_start;

  assign loop_track = training ? seq_track : resume_track;
  assign loop_start = training ? seq_start : resume_start;

  cdr_loop #(.FRACTION(FRACTION)) loop_filter (
    .clk2g    (clk2g),
    .rst_n    (lane_rst_n),
    .track    (loop_track),
    .start    (loop_start),
    .kp       (kp),
    .ki       (ki),
    .vote_sum (vote_sum),
    .fine     (loop_fine)
  );

  // Drive the analog codes from training or from the resume port
  assign band  = training ? seq_band  : resume_band;
  assign fine  = training ? seq_fine  : resume_fine;
  assign trims = training ? seq_trims : resume_trims;
  assign eqos  = training ? seq_eqos  : resume_eqos;
  assign cal   = training && seq_cal;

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
