// Lane training bench

`timescale 1ps/1ps

module tb_training;

  localparam int FRACTION = 12;

  `include "bench_check.svh"

  logic pclk = 1'b0;
  always #4100 pclk = ~pclk;

  // Lane logic under test
  logic                rst_n;
  logic                resume = 1'b0;
  logic [15:0]         q = '0;
  logic [4:0]          preset_band = '0;
  logic [7+FRACTION:0] preset_fine = '0;
  logic [39:0]         preset_trims = '0;
  logic [5:0]          preset_eqos = '0;
  logic [3:0]          preset_boost = '0, preset_kp = '0, preset_ki = '0;
  logic                presetn = 1'b0, psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]          paddr = '0;
  logic [31:0]         pwdata = '0;
  logic [4:0]          band;
  logic [7:0]          fine, lvl, early_count, late_count;
  logic [39:0]         trims;
  logic [5:0]          eqos;
  logic                cal, word_valid, word_clk, pready, pslverr, locked;
  logic [31:0]         word, prdata;
  logic [3:0]          state, cause;

  rx_digital #(.FRACTION(FRACTION)) dut (.*);

  `include "prbs7_table.svh"

  // Behavioural front end
  // The ring gives sixteen samples a cycle at twice its bit rate. With cal
  // high the samplers decide on their offsets alone, in microvolts at the
  // sampler input, with 1 mV rms of noise. With data they follow the bit.
  localparam int EQOS_STEP = 2000;
  localparam int TRIM_STEP = 3000;
  localparam int NOISE     = 1000;

  real base      = 0.7;
  real band_step = 0.03;
  real fine_step = 250e-6;
  real data_rate = 1.0;
  real position  = 0.3;
  bit  data_on   = 1'b1;
  int  chain_offset;
  int  sampler_offset [8];
  int  seed = 23;

  function automatic real dco(input int band_code, input int fine_code);
    return base * ((1.0 + band_step) ** band_code) * (1.0 + fine_step * fine_code);
  endfunction

  function automatic int residual(input int sampler);
    return chain_offset + sampler_offset[sampler] + EQOS_STEP * $signed(eqos)
         + TRIM_STEP * $signed(trims[5*sampler +: 5]);
  endfunction

  always @(negedge clk2g) begin
    real step;
    step = 0.5 * data_rate / dco(band, fine);
    for (int i = 0; i < 16; i++) begin
      if (cal || !data_on)
        q[i] = residual(i % 8) + $dist_normal(seed, 0, NOISE) > 0;
      else
        q[i] = prbs[int'($floor(position)) % 127];
      position += step;
    end
    while (position >= 127.0)
      position -= 127.0;
  end

  // Record the states in order and watch cal
  // Allow cal high for the cycle after OFFSET_CAL, because it follows the
  // state by one cycle.
  logic [3:0] visited [$];
  logic [3:0] prior_state = 4'd0;
  int         cal_outside;

  always @(negedge clk2g) begin
    if (rst_n === 1'b1 && (visited.size() == 0 || visited[visited.size() - 1] != state))
      visited.push_back(state);
    if (cal && state != 4'd2 && prior_state != 4'd2)
      cal_outside++;
    prior_state = state;
  end

  function automatic string path();
    string text;
    text = "";
    foreach (visited[index])
      text = {text, $sformatf(" %0d", visited[index])};
    return text;
  endfunction

  // APB3 transfers
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(negedge pclk);
    {psel, penable, pwrite, paddr, pwdata} = {1'b1, 1'b0, 1'b1, address, data};
    @(negedge pclk);
    penable = 1'b1;
    @(negedge pclk);
    {psel, penable, pwrite} = 3'b000;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(negedge pclk);
    {psel, penable, pwrite, paddr} = {1'b1, 1'b0, 1'b0, address};
    @(negedge pclk);
    penable = 1'b1;
    @(posedge pclk);
    data = prdata;
    @(negedge pclk);
    {psel, penable} = 2'b00;
  endtask

  task automatic train(input int cycle_limit, output int cycles);
    rst_n   = 1'b0;
    visited = {};
    cal_outside = 0;
    repeat (4) @(negedge clk2g);
    rst_n = 1'b1;
    cycles = 0;
    while (state != 4'd6 && state != 4'd15 && cycles < cycle_limit) begin
      @(negedge clk2g);
      cycles++;
    end
  endtask

  // Wait at most a number of cycles for a state
  task automatic wait_state(input logic [3:0] wanted, input int limit, output int cycles);
    cycles = 0;
    while (state != wanted && cycles < limit) begin
      @(negedge clk2g);
      cycles++;
    end
  endtask

  int cycles;
  logic [31:0] data;
  real ideal;
  logic [4:0]  trained_band;
  logic [7:0]  trained_fine;
  logic [39:0] trained_trims;
  logic [5:0]  trained_eqos;

  initial begin
    rst_n = 1'b0;

    // Configure through the host port while the lane is in reset
    $display("case train: reset to locked with offsets and a data rate in band 9");
    repeat (4) @(negedge pclk);
    presetn = 1'b1;
    apb_write(8'h00, 32'h0000_0126);
    chain_offset   = 23000;
    sampler_offset = '{4000, -7000, 2000, 9000, -5000, -12000, 1000, 6000};
    data_rate      = dco(9, 80);
    train(120000, cycles);
    check(state == 4'd6 && cause == 4'd0 && locked, $sformatf("train: locked (state %0d cause %0d)", state, cause));
    check(path() == " 0 1 2 3 4 5 6", $sformatf("train: states%s in order", path()));
    check(cal_outside == 0, "train: cal high only in OFFSET_CAL");
    check(lvl == 8'b01_01_10_10, $sformatf("train: lvl follows the configured boost 6 (%b)", lvl));
    ideal = (data_rate / dco(band, 0) - 1.0) / fine_step;
    check(band == 5'd9 && $abs(real'(fine) - ideal) <= 12.0,
          $sformatf("train: band %0d fine %0d near band 9 fine %0.1f", band, fine, ideal));
    for (int sampler = 0; sampler < 8; sampler++)
      check(residual(sampler) >= -4000 && residual(sampler) <= 4000,
            $sformatf("train: sampler %0d residual %0d uV", sampler, residual(sampler)));
    $display("train: locked after %0d cycles at band %0d fine %0d eqos %0d", cycles, band, fine, $signed(eqos));
    trained_band  = band;
    trained_fine  = fine;
    trained_trims = trims;
    trained_eqos  = eqos;

    // Stay locked and count no errors
    repeat (4000) @(negedge clk2g);
    check(state == 4'd6 && dut.error_count == 16'd0 && dut.synchronised,
          $sformatf("train: still locked with %0d errors after 1000 words", dut.error_count));
    apb_read(8'h04, data);
    check(data == 32'h0000_0106, $sformatf("train: STATUS reads locked (%08h)", data));
    apb_read(8'h08, data);
    check(data[4:0] == band && data[21:16] == eqos, $sformatf("train: CODES reads band and eqos (%08h)", data));
    apb_read(8'h18, data);
    check(data == 32'h0001_0000, $sformatf("train: ERRORS reads synchronised, no errors (%08h)", data));

    // No data at the pads
    $display("case no signal: the samplers never toggle");
    data_on = 1'b0;
    train(5000, cycles);
    check(state == 4'd15 && cause == 4'd2 && band == 5'd0,
          $sformatf("no signal: FAILED with NO_SIGNAL at band 0 (state %0d cause %0d band %0d)", state, cause, band));
    check(path() == " 0 1 15", $sformatf("no signal: states%s", path()));
    data_on = 1'b1;

    // A sampler beyond the reach of its trim
    $display("case trim rail: sampler 3 at +75 mV");
    sampler_offset = '{4000, -7000, 2000, 75000, -5000, -12000, 1000, 6000};
    train(60000, cycles);
    check(state == 4'd15 && cause == 4'd4, $sformatf("trim rail: FAILED with TRIM_RAIL (state %0d cause %0d)",
                                                     state, cause));
    check(path() == " 0 1 2 15", $sformatf("trim rail: states%s", path()));
    repeat (40) @(negedge pclk);
    apb_read(8'h14, data);
    check(data == 32'h0000_0008, $sformatf("trim rail: FLAGS reads sampler 3 saturated (%08h)", data));
    apb_read(8'h04, data);
    check(data == 32'h0000_004f, $sformatf("trim rail: STATUS reads FAILED, TRIM_RAIL (%08h)", data));

    // Resume on the trained codes, lose the data and train again from band 0
    // Sampler noise on the trained offsets gives edge errors, so the lock ends as LOCK_LOST.
    $display("case resume lost: a resumed lane loses its data and trains again");
    sampler_offset = '{4000, -7000, 2000, 9000, -5000, -12000, 1000, 6000};
    resume       = 1'b1;
    preset_band  = trained_band;
    preset_fine  = {trained_fine, 12'h800};
    preset_trims = trained_trims;
    preset_eqos  = trained_eqos;
    preset_boost = 4'd6;
    preset_kp    = 4'd2;
    preset_ki    = 4'd1;
    rst_n   = 1'b0;
    visited = {};
    cal_outside = 0;
    repeat (4) @(negedge clk2g);
    rst_n = 1'b1;
    wait_state(4'd7, 20, cycles);
    repeat (2000) @(negedge clk2g);
    check(state == 4'd7 && locked && dut.resume_port.resumed,
          $sformatf("resume lost: still TRACKING on clean data after 2000 cycles (state %0d cause %0d)", state, cause));
    data_on = 1'b0;
    wait_state(4'd8, 600, cycles);
    $display("resume lost: left TRACKING %0d cycles after the data stopped, cause %0d", cycles, cause);
    check(state == 4'd8 && cause == 4'd12 && !locked,
          $sformatf("resume lost: SIGNAL_WAIT with LOCK_LOST within two windows (state %0d cause %0d)", state, cause));
    repeat (4) @(negedge clk2g);
    check(!dut.resume_port.resumed && !dut.resume_port.track && band == 5'd0 && fine == 8'd0,
          $sformatf("resume lost: resumed cleared, band %0d fine %0d from the band search", band, fine));
    repeat (1500) @(negedge clk2g);
    check(state == 4'd8 && cause == 4'd12, $sformatf("resume lost: waits while the data is off (state %0d)", state));
    data_on = 1'b1;
    wait_state(4'd6, 120000, cycles);
    @(negedge clk2g);
    check(state == 4'd6 && locked && path() == " 0 7 8 1 2 3 4 6",
          $sformatf("resume lost: locked again without PRBS_CHECK (states%s)", path()));
    ideal = (data_rate / dco(band, 0) - 1.0) / fine_step;
    check(band == 5'd9 && $abs(real'(fine) - ideal) <= 12.0,
          $sformatf("resume lost: band %0d fine %0d near band 9 fine %0.1f", band, fine, ideal));
    check(cal_outside == 0, "resume lost: cal high only in OFFSET_CAL");
    repeat (40) @(negedge pclk);
    apb_read(8'h04, data);
    check(data == 32'h0001_01c6, $sformatf("resume lost: STATUS reads locked, LOCK_LOST, one loss (%08h)", data));
    $display("resume lost: locked again after %0d cycles at band %0d fine %0d", cycles, band, fine);

    finish_bench();
  end

endmodule
