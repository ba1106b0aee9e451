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
  logic [3:0]  state = '0, cause = '0;
  logic        locked = 1'b0;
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

  logic [7:0] unmapped [5] = '{8'h1c, 8'h20, 8'hfc, 8'h02, 8'h05};

  task automatic run_cases(input string period);
    logic [31:0] data, previous;
    logic        error;

    $display("case reset (%s): reset values and configuration", period);
    counting = 1'b0;
    presetn  = 1'b0;
    repeat (3) @(negedge pclk);
    repeat (3) @(negedge clk2g);
    check(config_boost == 4'd12 && config_kp == 4'd1 && config_ki == 4'd1, "config reset values on clk2g");
    presetn = 1'b1;
    wait_crossing();
    expect_read(8'h00, 32'h0000_011c, "reset CONFIG");

    $display("case config (%s): write crosses on the toggle strobe", period);
    apb_write(8'h00, 32'hffff_fa53, error);
    check(!error, "CONFIG write has no error");
    repeat (6) @(posedge clk2g);
    check(config_boost == 4'd3 && config_kp == 4'd5 && config_ki == 4'ha,
          $sformatf("config on clk2g is 3, 5, 10 (%0d, %0d, %0d)", config_boost, config_kp, config_ki));
    expect_read(8'h00, 32'h0000_0a53, "CONFIG read-back");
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
  endtask

  initial begin
    presetn = 1'b0;
    run_cases("pclk 7.3 ns");
    pclk_half = 185;
    run_cases("pclk 0.37 ns");

    finish_bench();
  end

endmodule
