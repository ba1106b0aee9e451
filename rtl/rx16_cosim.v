// RX16 lane logic for d_cosim

// Every port is 17 to 32 bits wide because Verilator lists ports by storage
// width and the vlnggen shim cannot set a bit above 31. Ports of one width
// class keep their declared order, so din and dout each read as one vector.
module rx16_cosim (
  input  wire [29:0] din_high,
  input  wire [23:0] din_upper,
  input  wire [23:0] din_lower,
  input  wire [23:0] din_low,
  output wire [27:0] dout_high,
  output wire [27:0] dout_middle,
  output wire [27:0] dout_low
);

  wire [101:0] din = {din_high, din_upper, din_lower, din_low};
  wire [83:0]  dout;

  assign {dout_high, dout_middle, dout_low} = dout;

  // Input fields
  wire [15:0] q               = din[15:0];
  wire        clk2g           = din[16];
  wire        rst_n           = din[17];
  wire        resume          = din[18];
  wire [4:0]  band_preset     = din[23:19];
  wire [7:0]  fine_preset     = din[31:24];
  wire [11:0] fraction_preset = din[43:32];
  wire [4:0]  trim0_preset    = din[48:44];
  wire [4:0]  trim1_preset    = din[53:49];
  wire [4:0]  trim2_preset    = din[58:54];
  wire [4:0]  trim3_preset    = din[63:59];
  wire [4:0]  trim4_preset    = din[68:64];
  wire [4:0]  trim5_preset    = din[73:69];
  wire [4:0]  trim6_preset    = din[78:74];
  wire [4:0]  trim7_preset    = din[83:79];
  wire [3:0]  boost_preset    = din[87:84];
  wire [3:0]  kp_preset       = din[91:88];
  wire [3:0]  ki_preset       = din[95:92];
  wire [5:0]  eqos_preset     = din[101:96];

  // Output fields
  wire [5:0]  eqos;
  wire [4:0]  band;
  wire [7:0]  fine;
  wire [4:0]  trim0, trim1, trim2, trim3, trim4, trim5, trim6, trim7;
  wire [7:0]  lvl;
  wire        cal;
  wire [7:0]  early_count;
  wire [7:0]  late_count;

  assign dout = {eqos, band, fine, trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0,
                 lvl, cal, early_count, late_count};

  // Lane logic, with the word, the host port and the sequencer status left out
  // The host port is held in reset so that nothing in the deck drives it.
  /* verilator lint_off UNUSEDSIGNAL */
  wire [31:0] word;
  wire        word_valid;
  wire        word_clk;
  wire [31:0] prdata;
  wire        pready;
  wire        pslverr;
  wire [3:0]  state;
  wire [3:0]  cause;
  wire        locked;
  /* verilator lint_on UNUSEDSIGNAL */

  rx_digital #(.FRACTION(12)) lane (
    .clk2g        (clk2g),
    .rst_n        (rst_n),
    .resume       (resume),
    .q            (q),
    .preset_band  (band_preset),
    .preset_fine  ({fine_preset, fraction_preset}),
    .preset_trims ({trim7_preset, trim6_preset, trim5_preset, trim4_preset,
                    trim3_preset, trim2_preset, trim1_preset, trim0_preset}),
    .preset_eqos  (eqos_preset),
    .preset_boost (boost_preset),
    .preset_kp    (kp_preset),
    .preset_ki    (ki_preset),
    .pclk         (1'b0),
    .presetn      (1'b0),
    .psel         (1'b0),
    .penable      (1'b0),
    .pwrite       (1'b0),
    .paddr        (8'd0),
    .pwdata       (32'd0),
    .band         (band),
    .fine         (fine),
    .trims        ({trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0}),
    .eqos         (eqos),
    .lvl          (lvl),
    .cal          (cal),
    .early_count  (early_count),
    .late_count   (late_count),
    .word         (word),
    .word_valid   (word_valid),
    .word_clk     (word_clk),
    .prdata       (prdata),
    .pready       (pready),
    .pslverr      (pslverr),
    .state        (state),
    .cause        (cause),
    .locked       (locked)
  );

endmodule
