// rx_digital reset test

`timescale 1ps/1ps

module reset_test;

  localparam int FRACTION = 12;
  localparam int RESET_CYCLES = 16;
  localparam int RUN_CYCLES = 400;

  // Inputs
  logic                clk2g = 1'b0;
  logic                pclk = 1'b0;
  logic                rst_n;
  logic                presetn;
  logic                resume;
  logic [15:0]         q;
  logic [4:0]          preset_band;
  logic [7+FRACTION:0] preset_fine;
  logic [39:0]         preset_trims;
  logic [5:0]          preset_eqos;
  logic [3:0]          preset_boost, preset_kp, preset_ki;
  logic                psel, penable, pwrite;
  logic [7:0]          paddr;
  logic [31:0]         pwdata;

  // Outputs
  wire [4:0]  band;
  wire [7:0]  fine;
  wire [39:0] trims;
  wire [5:0]  eqos;
  wire [7:0]  lvl;
  wire        cal;
  wire [7:0]  early_count, late_count;
  wire [31:0] word;
  wire        word_valid, word_clk;
  wire [31:0] prdata;
  wire        pready, pslverr;
  wire [3:0]  state, cause;
  wire        locked;

  rx_digital #(.FRACTION(FRACTION)) dut (.*);

  // Run clk2g at 2 GHz and pclk asynchronous to it
  always #250 clk2g = ~clk2g;
  always #3661 pclk = ~pclk;

  // Gather every output bit
  localparam int WIDTH = 161;

  wire [WIDTH-1:0] observed = {band, fine, trims, eqos, lvl, cal, early_count, late_count, word, word_valid,
                               word_clk, prdata, pready, pslverr, state, cause, locked};
  logic [WIDTH-1:0] unknown = '0;
  logic             watching = 1'b0;

  // Flag every bit that is ever x or z once reset is applied
  always @(negedge clk2g) begin
    if (watching) begin
      for (int i = 0; i < WIDTH; i++)
        if (observed[i] !== 1'b0 && observed[i] !== 1'b1)
          unknown[i] = 1'b1;
    end
  end

  // Step a PRBS15 on q once a cycle
  logic [14:0] lfsr = 15'h1;

  task automatic run_cycles(input int cycles);
    repeat (cycles) begin
      @(negedge clk2g);
      for (int i = 0; i < 16; i++)
        lfsr = {lfsr[13:0], lfsr[14] ^ lfsr[13]};
      q = {lfsr[0], lfsr};
    end
  endtask

  // Apply reset with every input known, release it and run
  task automatic reset_and_run(input logic mode);
    rst_n   = 1'b0;
    presetn = 1'b0;
    resume  = mode;
    q       = '0;
    watching = 1'b0;
    repeat (2) @(negedge clk2g);
    watching = 1'b1;
    repeat (RESET_CYCLES) @(negedge clk2g);
    rst_n   = 1'b1;
    presetn = 1'b1;
    run_cycles(RUN_CYCLES);
  endtask

  int count;

  initial begin
    preset_band  = 5'd17;
    preset_fine  = {8'd93, 12'h5a1};
    preset_trims = 40'h12_3456_789a;
    preset_eqos  = 6'h3a;
    preset_boost = 4'd9;
    preset_kp    = 4'd2;
    preset_ki    = 4'd1;
    psel         = 1'b0;
    penable      = 1'b0;
    pwrite       = 1'b0;
    paddr        = '0;
    pwdata       = '0;

    $display("training mode: reset, release and %0d cycles", RUN_CYCLES);
    reset_and_run(1'b0);
    $display("resume mode: reset, release and %0d cycles", RUN_CYCLES);
    reset_and_run(1'b1);

    count = 0;
    for (int i = 0; i < WIDTH; i++)
      count += unknown[i];
    if (count != 0)
      $display("unknown output bits %h", unknown);
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
