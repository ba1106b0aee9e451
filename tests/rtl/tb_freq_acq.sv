// Frequency acquisition bench

`timescale 1ps/1ps

module tb_freq_acq;

  `include "bench_check.svh"

  // Acquisition under test
  logic        rst_n;
  logic [15:0] q = '0;
  logic        start_band = 1'b0, start_fine = 1'b0;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic        force_high, force_low, done, no_signal, band_top, fine_rail, freq_check;

  freq_acq dut (.*);

  `include "prbs7_table.svh"

  // Behavioural DCO and samplers
  // Sixteen samples a cycle at twice the DCO bit rate, so the transition
  // density seen by the counter is the data rate over the DCO rate.
  real base      = 0.7;
  real band_step = 0.03;
  real fine_step = 250e-6;
  real data_rate = 1.0;
  real position  = 0.0;
  int  stimulus  = 0;

  localparam int STIMULUS_DATA      = 0;
  localparam int STIMULUS_DEAD      = 1;
  localparam int STIMULUS_WEAK_LOW  = 2;

  function automatic real dco(input int band_code, input int fine_code);
    return base * ((1.0 + band_step) ** band_code) * (1.0 + fine_step * fine_code);
  endfunction

  always @(negedge clk2g) begin
    real step;
    step = 0.5 * data_rate / dco(band, fine);
    for (int i = 0; i < 16; i++) begin
      q[i] = prbs[int'($floor(position)) % 127];
      position += step;
    end
    while (position >= 127.0)
      position -= 127.0;
    if (stimulus == STIMULUS_DEAD)
      q = '0;
    else if (stimulus == STIMULUS_WEAK_LOW && force_low)
      q = '1;
  end

  // Count the windows that decide a coarse bit on 16 windows
  int confirmed_bits;

  always @(posedge clk2g)
    if (dut.measure && dut.long_window && dut.search == 3'd4 && (dut.trial_bit & 8'hf0) != 0)
      confirmed_bits++;

  // Track the bands that the fine search visits
  int fine_bands [$];

  always @(posedge clk2g)
    if (dut.measure && !dut.long_window && dut.search == 3'd4 && dut.trial_bit == 8'h80)
      fine_bands.push_back(band);

  function automatic string band_list();
    string text;
    text = "";
    foreach (fine_bands[index])
      text = {text, $sformatf(" %0d", fine_bands[index])};
    return text;
  endfunction

  task automatic restart(input real rate, input int kind);
    rst_n          = 1'b0;
    data_rate      = rate;
    stimulus       = kind;
    confirmed_bits = 0;
    fine_bands     = {};
    repeat (3) @(negedge clk2g);
    rst_n = 1'b1;
    repeat (3) @(negedge clk2g);
  endtask

  task automatic run_search(input bit fine_search, output int cycles);
    @(negedge clk2g);
    if (fine_search) start_fine = 1'b1;
    else             start_band = 1'b1;
    @(negedge clk2g);
    start_band = 1'b0;
    start_fine = 1'b0;
    cycles = 1;
    while (!done && cycles < 200000) begin
      @(negedge clk2g);
      cycles++;
    end
    check(done === 1'b1, $sformatf("search ends within 200000 cycles (%0d)", cycles));
  endtask

  function automatic real ideal_fine(input int band_code);
    return (data_rate / dco(band_code, 0) - 1.0) / fine_step;
  endfunction

  task automatic expect_clean(input string name);
    check(!no_signal && !band_top && !fine_rail && !freq_check,
          $sformatf("%s: no failure flag (%b%b%b%b)", name, no_signal, band_top, fine_rail, freq_check));
  endtask

  int cycles;
  real target;

  initial begin
    rst_n = 1'b0;

    // Data in the middle of band 12
    $display("case middle: data rate at band 12, fine 100");
    restart(dco(12, 100), STIMULUS_DATA);
    run_search(1'b0, cycles);
    expect_clean("middle band search");
    check(band == 5'd12, $sformatf("middle: band search ends at 12 (%0d)", band));
    check(fine == 8'd0, "middle: fine stays 0 in the band search");
    check(cycles < 16 * 300, $sformatf("middle: band search takes %0d cycles for 16 windows", cycles));
    run_search(1'b1, cycles);
    expect_clean("middle fine search");
    target = ideal_fine(band);
    check(band == 5'd12 && $abs(real'(fine) - target) <= 2.0,
          $sformatf("middle: fine %0d within 2 codes of %0.1f at band %0d", fine, target, band));
    $display("middle: band %0d fine %0d ideal %0.2f, fine search %0d cycles", band, fine, target, cycles);

    // Data exactly on the first trial code
    $display("case exact: data rate on fine 128 of band 10");
    restart(dco(10, 128), STIMULUS_DATA);
    run_search(1'b0, cycles);
    expect_clean("exact band search");
    run_search(1'b1, cycles);
    expect_clean("exact fine search");
    target = ideal_fine(band);
    check(confirmed_bits >= 1, $sformatf("exact: a coarse bit read 1024 and was decided on 16 windows (%0d)",
                                         confirmed_bits));
    check($abs(real'(fine) - target) <= 2.0,
          $sformatf("exact: fine %0d within 2 codes of %0.1f at band %0d", fine, target, band));

    // Data in band 0
    $display("case bottom: data rate at band 0, fine 60");
    restart(dco(0, 60), STIMULUS_DATA);
    run_search(1'b0, cycles);
    expect_clean("bottom band search");
    check(band == 5'd0, $sformatf("bottom: band 0 (%0d)", band));
    run_search(1'b1, cycles);
    expect_clean("bottom fine search");
    check($abs(real'(fine) - ideal_fine(0)) <= 2.0, $sformatf("bottom: fine %0d near 60", fine));

    // A short fine range ends on the top rail and steps band up once
    $display("case step up: fine range of half a band");
    fine_step = 20e-6;
    restart(dco(17, 0) * 1.001, STIMULUS_DATA);
    run_search(1'b0, cycles);
    expect_clean("step up band search");
    check(band == 5'd16, $sformatf("step up: band search ends at 16 (%0d)", band));
    run_search(1'b1, cycles);
    expect_clean("step up fine search");
    check(fine_bands.size() == 2 && fine_bands[0] == 16 && fine_bands[1] == 17,
          $sformatf("step up: fine searched at band 16, then 17 (%s)", band_list()));
    target = ideal_fine(band);
    check(band == 5'd17 && $abs(real'(fine) - target) <= 12.0,
          $sformatf("step up: fine %0d within 12 codes of %0.1f", fine, target));
    fine_step = 250e-6;

    // A data rate that falls after the band search ends fine at 0 and steps band down
    $display("case step down: data rate falls 4%% after the band search");
    restart(dco(20, 100), STIMULUS_DATA);
    run_search(1'b0, cycles);
    expect_clean("step down band search");
    check(band == 5'd20, $sformatf("step down: band search ends at 20 (%0d)", band));
    data_rate = data_rate * 0.96;
    run_search(1'b1, cycles);
    expect_clean("step down fine search");
    check(fine_bands.size() == 2 && fine_bands[1] == 19,
          $sformatf("step down: fine searched again at band 19 (%s)", band_list()));
    check(band == 5'd19 && $abs(real'(fine) - ideal_fine(19)) <= 2.0,
          $sformatf("step down: fine %0d near %0.1f", fine, ideal_fine(19)));

    // Still on a rail after the band step
    $display("case fine rail: data rate falls 10%% after the band search");
    restart(dco(20, 100), STIMULUS_DATA);
    run_search(1'b0, cycles);
    data_rate = data_rate * 0.90;
    run_search(1'b1, cycles);
    check(fine_rail && !freq_check && !no_signal && !band_top, "fine rail: FINE_RAIL flagged");
    check(fine == 8'd0 && band == 5'd19, $sformatf("fine rail: ends at band 19, fine 0 (%0d, %0d)", band, fine));

    // Band 31 reaches the rate only with fine
    $display("case top band: data rate at band 31, fine 100");
    restart(dco(31, 100), STIMULUS_DATA);
    run_search(1'b0, cycles);
    expect_clean("top band search");
    check(band == 5'd31 && fine == 8'd0, $sformatf("top band: band search keeps 31 at fine 0 (%0d, %0d)", band, fine));
    run_search(1'b1, cycles);
    expect_clean("top band fine search");
    target = ideal_fine(band);
    check(band == 5'd31 && $abs(real'(fine) - target) <= 2.0,
          $sformatf("top band: fine %0d within 2 codes of %0.1f at band %0d", fine, target, band));

    // Every band slow
    $display("case band top: data rate above band 31");
    restart(dco(31, 255) * 1.05, STIMULUS_DATA);
    run_search(1'b0, cycles);
    check(band_top && !no_signal, "band top: BAND_TOP flagged");
    check(band == 5'd31, $sformatf("band top: band at 31 (%0d)", band));

    // No data at the pads
    $display("case no signal: samplers never toggle");
    restart(1.0, STIMULUS_DEAD);
    run_search(1'b0, cycles);
    check(no_signal && !band_top, "no signal: NO_SIGNAL flagged");
    check(band == 5'd0, "no signal: band at 0");
    check(cycles < 2 * 300, $sformatf("no signal: decided on the first window (%0d cycles)", cycles));

    $display("case no signal: samplers stop toggling with the trims low");
    restart(dco(8, 50), STIMULUS_WEAK_LOW);
    run_search(1'b0, cycles);
    check(no_signal && !band_top, "weak low: NO_SIGNAL flagged");
    check(band == 5'd0, "weak low: band at 0");
    check(cycles > 300 && cycles < 3 * 300, $sformatf("weak low: decided on the second window (%0d cycles)", cycles));

    // Frequency moves during the final check
    $display("case freq check: data rate moves 0.5%% during the final check");
    restart(dco(14, 90), STIMULUS_DATA);
    run_search(1'b0, cycles);
    fork
      run_search(1'b1, cycles);
      begin
        wait (dut.search == 3'd6);
        data_rate = data_rate * 1.005;
      end
    join
    check(freq_check && !fine_rail, "freq check: FREQ_CHECK flagged");

    finish_bench();
  end

endmodule
