// Host register bench

`timescale 1ps/1ps

module tb_rx_regs;

  `include "bench_check.svh"

  // pclk runs at a period unrelated to clk2g, slow first, then faster than clk2g
  int   pclk_half = 3650;
  logic pclk = 1'b0;
  always #(pclk_half) pclk = ~pclk;

  // Registers under test
  logic        presetn;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [3:0]  config_boost, config_kp, config_ki;
  logic        check_pattern;
  logic        running = 1'b0;
  logic [3:0]  boost_in_use = '0, kp_in_use = '0, ki_in_use = '0;
  logic [3:0]  state = '0, cause = '0;
  logic        locked = 1'b0;
  logic [7:0]  losses = '0, sync_losses = '0;
  logic [4:0]  band = '0;
  logic [7:0]  fine = '0;
  logic [5:0]  eqos = '0;
  logic [39:0] trims = '0;
  logic [7:0]  trim_saturated = '0;
  logic        eqos_saturated = 1'b0;
  logic [15:0] error_count = '0;
  logic        synchronised = 1'b0;

  rx_regs dut (.*);

  // Run the lane-side fields from a counter when asked
  bit   counting = 1'b0;
  logic [15:0] counter = '0;

  always @(posedge clk2g)
    if (counting) begin
      counter      <= counter + 16'd1;
      error_count  <= counter;
      synchronised <= ^counter;
      fine         <= counter[7:0];
      band         <= counter[4:0];
      eqos         <= counter[5:0];
    end

  // APB3 transfers
  // A read leaves pwdata as it was, so the bus shows the last written data.
  task automatic apb_transfer(input logic write, input logic [7:0] address, input logic [31:0] write_data,
                              output logic [31:0] read_data, output logic error);
    @(negedge pclk);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = address;
    if (write)
      pwdata = write_data;
    @(negedge pclk);
    penable = 1'b1;
    @(posedge pclk);
    check(pready === 1'b1, "pready high in the access phase");
    read_data = prdata;
    error     = pslverr;
    @(negedge pclk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data, output logic error);
    logic [31:0] ignored;
    apb_transfer(1'b1, address, data, ignored, error);
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data, output logic error);
    apb_transfer(1'b0, address, '0, data, error);
  endtask

  task automatic expect_read(input logic [7:0] address, input logic [31:0] expected, input string name);
    logic [31:0] data;
    logic        error;
    apb_read(address, data, error);
    check(!error && data === expected,
          $sformatf("%s: read %02h gives %08h (expected %08h, pslverr %b)", name, address, data, expected, error));
  endtask

  // Let a change cross both ways of the handshake
  task automatic wait_crossing();
    repeat (8) @(posedge pclk);
    repeat (16) @(posedge clk2g);
    repeat (8) @(posedge pclk);
  endtask

  // Take 0x24 as an unmapped address, because 0x1C holds CONTROL
  logic [7:0] unmapped [5] = '{8'h24, 8'h20, 8'hfc, 8'h02, 8'h05};
  logic [7:0] read_only [6] = '{8'h04, 8'h08, 8'h0c, 8'h10, 8'h14, 8'h18};

  // Write CONFIG and expect it refused, with the lane still on the word before
  task automatic expect_refused(input logic [31:0] word, input logic [31:0] shown, input string name);
    logic error;
    logic [11:0] lane_before;
    lane_before = {config_ki, config_kp, config_boost};
    apb_write(8'h00, word, error);
    check(error === 1'b1, $sformatf("%s: CONFIG write %08h gives pslverr", name, word));
    repeat (6) @(posedge clk2g);
    check({config_ki, config_kp, config_boost} == lane_before,
          $sformatf("%s: config on clk2g unchanged by %08h", name, word));
    expect_read(8'h00, shown, {name, ": CONFIG read unchanged"});
  endtask

  // Write CONFIG and expect it taken on clk2g
  task automatic expect_taken(input logic [31:0] word, input string name);
    logic error;
    apb_write(8'h00, word, error);
    check(error === 1'b0, $sformatf("%s: CONFIG write %08h has no error", name, word));
    repeat (6) @(posedge clk2g);
    check({config_ki, config_kp, config_boost} == word[11:0],
          $sformatf("%s: config on clk2g follows %08h", name, word));
  endtask

  // Drive the lane's run level on clk2g and let it reach pclk
  task automatic set_running(input logic level);
    @(negedge clk2g);
    running = level;
    repeat (4) @(posedge pclk);
  endtask

  task automatic run_cases(input string period);
    logic [31:0] data, previous;
    logic        error;

    $display("case reset (%s): reset values and configuration", period);
    counting = 1'b0;
    running  = 1'b0;
    losses      = '0;
    sync_losses = '0;
    presetn  = 1'b0;
    repeat (3) @(negedge pclk);
    repeat (3) @(negedge clk2g);
    check(config_boost == 4'd12 && config_kp == 4'd1 && config_ki == 4'd1, "config reset values on clk2g");
    check(check_pattern === 1'b0, "check_pattern low in reset");
    presetn = 1'b1;
    wait_crossing();
    expect_read(8'h00, 32'h0000_011c, "reset CONFIG");
    expect_read(8'h1c, 32'h0000_0000, "reset CONTROL");

    // Write the highest stable gains, because larger ones are refused
    $display("case config (%s): write crosses on the toggle strobe", period);
    apb_write(8'h00, 32'hffff_f443, error);
    check(!error, "CONFIG write has no error");
    repeat (6) @(posedge clk2g);
    check(config_boost == 4'd3 && config_kp == 4'd4 && config_ki == 4'd4,
          $sformatf("config on clk2g is 3, 4, 4 (%0d, %0d, %0d)", config_boost, config_kp, config_ki));
    expect_read(8'h00, 32'h0000_0443, "CONFIG read-back");
    apb_write(8'h00, 32'h0000_0217, error);
    repeat (6) @(posedge clk2g);
    check(config_boost == 4'd7 && config_kp == 4'd1 && config_ki == 4'd2, "second write crosses");

    $display("case status (%s): every read-back field", period);
    @(negedge clk2g);
    state          = 4'd6;
    cause          = 4'd0;
    locked         = 1'b1;
    band           = 5'd19;
    fine           = 8'hb7;
    eqos           = 6'b101101;
    trims          = {5'd31, 5'd17, 5'd9, 5'd3, 5'd24, 5'd12, 5'd6, 5'd1};
    trim_saturated = 8'b1000_0001;
    eqos_saturated = 1'b1;
    error_count    = 16'hbeef;
    synchronised   = 1'b1;
    wait_crossing();
    expect_read(8'h04, 32'h0000_0106, "STATUS locked");
    expect_read(8'h08, 32'h002d_b713, "CODES");
    expect_read(8'h0c, {8'd24, 8'd12, 8'd6, 8'd1}, "TRIMS0");
    expect_read(8'h10, {8'd31, 8'd17, 8'd9, 8'd3}, "TRIMS1");
    expect_read(8'h14, 32'h0000_0181, "FLAGS");
    expect_read(8'h18, 32'h0001_beef, "ERRORS");
    @(negedge clk2g);
    state  = 4'd15;
    cause  = 4'd7;
    locked = 1'b0;
    wait_crossing();
    expect_read(8'h04, 32'h0000_007f, "STATUS failed with PRBS_TIMEOUT");

    $display("case bad address (%s): pslverr and zero data", period);
    for (int index = 0; index < 5; index++) begin
      logic [7:0] address;
      address = unmapped[index];
      apb_read(address, data, error);
      check(error === 1'b1 && data === 32'd0, $sformatf("read %02h gives pslverr and 0", address));
      apb_write(address, 32'h0000_0fff, error);
      check(error === 1'b1, $sformatf("write %02h gives pslverr", address));
    end
    expect_read(8'h00, 32'h0000_0217, "CONFIG unchanged by bad writes");
    repeat (6) @(posedge clk2g);
    check(config_boost == 4'd7 && config_kp == 4'd1 && config_ki == 4'd2, "config unchanged by bad writes");

    $display("case coherence (%s): fields read from one snapshot while they change", period);
    counting = 1'b1;
    previous = '0;
    wait_crossing();
    for (int index = 0; index < 60; index++) begin
      apb_read(8'h08, data, error);
      check(data[4:0] == data[12:8] && data[21:16] == data[13:8],
            $sformatf("CODES %08h holds band, fine and eqos of one instant", data));
      apb_read(8'h18, data, error);
      check(data[16] == ^data[15:0], $sformatf("ERRORS %08h holds a count and its parity of one instant", data));
      if (index > 0)
        check(16'(data[15:0] - previous[15:0]) < 16'h8000, "ERRORS never runs backward");
      previous = data;
    end
    counting = 1'b0;

    $display("case gains (%s): CONFIG refuses unstable gains in reset", period);
    expect_refused(32'h0000_0107, 32'h0000_0217, "kp 0");
    expect_refused(32'h0000_0157, 32'h0000_0217, "kp 5");
    expect_refused(32'h0000_0517, 32'h0000_0217, "ki 5");
    expect_refused(32'hffff_fa53, 32'h0000_0217, "kp 5 ki 10");
    expect_taken(32'h0000_0018, "kp 1 ki 0");
    expect_taken(32'h0000_044c, "kp 4 ki 4");
    expect_read(8'h00, 32'h0000_044c, "stable gains: CONFIG read-back");

    $display("case running (%s): CONFIG shows the gains in use and refuses writes", period);
    @(negedge clk2g);
    boost_in_use = 4'd9;
    kp_in_use    = 4'd2;
    ki_in_use    = 4'd3;
    set_running(1'b1);
    wait_crossing();
    expect_read(8'h00, 32'h0000_0329, "running: CONFIG reads the value in use");
    expect_refused(32'h0000_0123, 32'h0000_0329, "running");
    check(check_pattern === 1'b0, "running: check_pattern low before CONTROL is written");
    apb_write(8'h1c, 32'hffff_ffff, error);
    check(error === 1'b0, "running: CONTROL write has no error");
    repeat (3) @(posedge clk2g);
    check(check_pattern === 1'b1, "running: check_pattern follows CONTROL within three clk2g cycles");
    expect_read(8'h1c, 32'h0000_0001, "running: CONTROL read-back");
    apb_write(8'h1c, 32'h0000_0000, error);
    repeat (3) @(posedge clk2g);
    check(error === 1'b0 && check_pattern === 1'b0, "running: check_pattern falls with CONTROL");
    set_running(1'b0);
    expect_read(8'h00, 32'h0000_044c, "back in reset: CONFIG reads the written word");
    expect_taken(32'h0000_0217, "back in reset");

    $display("case read-only (%s): writes to the status registers give pslverr", period);
    for (int index = 0; index < 6; index++) begin
      apb_write(read_only[index], 32'hffff_ffff, error);
      check(error === 1'b1, $sformatf("write %02h gives pslverr", read_only[index]));
    end
    expect_read(8'h00, 32'h0000_0217, "CONFIG unchanged by read-only writes");

    $display("case losses (%s): STATUS and ERRORS carry the loss counts", period);
    @(negedge clk2g);
    state        = 4'd8;
    cause        = 4'd10;
    locked       = 1'b0;
    losses       = 8'h5a;
    sync_losses  = 8'hc3;
    synchronised = 1'b1;
    error_count  = 16'h1234;
    wait_crossing();
    expect_read(8'h04, 32'h005a_00a8, "STATUS in SIGNAL_WAIT with FINE_HELD after 90 losses");
    expect_read(8'h18, 32'hc301_1234, "ERRORS with 195 sync losses");
    @(negedge clk2g);
    losses      = 8'hff;
    sync_losses = 8'hff;
    locked      = 1'b1;
    state       = 4'd6;
    cause       = 4'd9;
    wait_crossing();
    expect_read(8'h04, 32'h00ff_0196, "STATUS locked again with SIGNAL_LOST after 255 losses");
    expect_read(8'h18, 32'hff01_1234, "ERRORS with 255 sync losses");
  endtask

  initial begin
    presetn = 1'b0;
    run_cases("pclk 7.3 ns");
    pclk_half = 185;
    run_cases("pclk 0.37 ns");

    finish_bench();
  end

endmodule
