// Frequency acquisition bench

`timescale 1ps/1ps

module tb_freq_acq;

  `include "bench_check.svh"

  // Acquisition under test
  logic        rst_n;
  logic [15:0] q = '0;
  logic        start_band = 1'b0, start_fine = 1'b0, watch = 1'b0;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic        force_high, force_low, done, no_signal, band_top, fine_rail, freq_check;
  logic        signal_seen, watch_quiet, watch_noisy;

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
  int  seed      = 11;

  logic [15:0] fixed_q = '0;

  localparam int STIMULUS_DATA      = 0;
  localparam int STIMULUS_DEAD      = 1;
  localparam int STIMULUS_WEAK_LOW  = 2;
  localparam int STIMULUS_NOISE     = 3;
  localparam int STIMULUS_FIXED     = 4;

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
    else if (stimulus == STIMULUS_FIXED)
      q = fixed_q;

    // Flip the edge samples at random, as sampler noise does between equal data bits
    if (stimulus == STIMULUS_NOISE)
      for (int k = 0; k < 8; k++)
        q[2*k+1] = $urandom(seed) % 2;
  end

  // Count the pulses of the watch and the seen signal, and the cycles with a trim forced while watching
  int quiet_pulses, noisy_pulses, seen_pulses, forced_in_watch;
  int cycle_count, last_report, report_gap;

  always @(posedge clk2g)
    cycle_count++;

  always @(negedge clk2g) begin
    if (rst_n === 1'b1) begin
      quiet_pulses += watch_quiet;
      noisy_pulses += watch_noisy;
      seen_pulses  += signal_seen;
      if (watch && (force_high || force_low))
        forced_in_watch++;
      if (watch_quiet || watch_noisy) begin
        report_gap  = cycle_count - last_report;
        last_report = cycle_count;
      end
    end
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
    watch          = 1'b0;
    quiet_pulses   = 0;
    noisy_pulses   = 0;
    seen_pulses    = 0;
    forced_in_watch = 0;
    report_gap     = 0;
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

  // Watch a fixed or modelled stream for a number of windows and count the reports
  localparam int WINDOW_CYCLES = 32 + 254 + 4;

  task automatic watch_windows(input int windows);
    watch = 1'b1;
    repeat (windows * WINDOW_CYCLES + 20) @(negedge clk2g);
  endtask

  task automatic expect_reports(input string name, input int windows, input bit quiet, input bit noisy);
    check(quiet_pulses == (quiet ? windows : 0) && noisy_pulses == (noisy ? windows : 0),
          $sformatf("%s: %0d quiet and %0d noisy reports in %0d windows (expected %0d, %0d)", name, quiet_pulses,
                    noisy_pulses, windows, quiet ? windows : 0, noisy ? windows : 0));
    check(forced_in_watch == 0 && seen_pulses == 0 && !done,
          $sformatf("%s: trims never forced, no signal_seen and no done while watching (%0d, %0d)", name,
                    forced_in_watch, seen_pulses));
  endtask

  task automatic expect_clean(input string name);
    check(!no_signal && !band_top && !fine_rail && !freq_check,
          $sformatf("%s: no failure flag (%b%b%b%b)", name, no_signal, band_top, fine_rail, freq_check));
  endtask

  int cycles, low_cycles;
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
    check(seen_pulses == 1, $sformatf("middle: one signal_seen pulse in the band search (%0d)", seen_pulses));
    run_search(1'b1, cycles);
    expect_clean("middle fine search");
    target = ideal_fine(band);
    check(band == 5'd12 && $abs(real'(fine) - target) <= 2.0,
          $sformatf("middle: fine %0d within 2 codes of %0.1f at band %0d", fine, target, band));
    check(fine_bands.size() == 1, $sformatf("middle: fine in the middle half takes no band step (%s)",
                                            band_list()));
    $display("middle: band %0d fine %0d ideal %0.2f, fine search %0d cycles", band, fine, target, cycles);

    // Data exactly on the first trial code
    // Fine 128 of band 10 lies above band 11, so the band search ends at 11 and the fine
    // search re-centres from about fine 8 there to band 10.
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
    check(band == 5'd10 && fine_bands.size() == 2 && fine_bands[0] == 11,
          $sformatf("exact: fine searched at band 11, then 10 (%s)", band_list()));

    // Data in band 0
    $display("case bottom: data rate at band 0, fine 60");
    restart(dco(0, 60), STIMULUS_DATA);
    run_search(1'b0, cycles);
    expect_clean("bottom band search");
    check(band == 5'd0, $sformatf("bottom: band 0 (%0d)", band));
    run_search(1'b1, cycles);
    expect_clean("bottom fine search");
    check($abs(real'(fine) - ideal_fine(0)) <= 2.0, $sformatf("bottom: fine %0d near 60", fine));
    check(fine_bands.size() == 1 && band == 5'd0,
          $sformatf("bottom: a low fine code at band 0 takes no band step (%s)", band_list()));

    // A short fine range ends on the top rail and steps band up once
    // The band search runs inside band 16 and the rate moves to just above band 17 afterwards.
    // A band search at that rate can end at 17 on the stream's phase, and fine 50 there now
    // re-centres down to band 16, which a fine range of half a band cannot reach.
    $display("case step up: fine range of half a band");
    fine_step = 20e-6;
    restart(dco(16, 0) * 1.01, STIMULUS_DATA);
    run_search(1'b0, cycles);
    expect_clean("step up band search");
    check(band == 5'd16, $sformatf("step up: band search ends at 16 (%0d)", band));
    data_rate = dco(17, 0) * 1.001;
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
    check(seen_pulses == 0, "no signal: no signal_seen pulse");

    $display("case no signal: samplers stop toggling with the trims low");
    restart(dco(8, 50), STIMULUS_WEAK_LOW);
    run_search(1'b0, cycles);
    check(no_signal && !band_top, "weak low: NO_SIGNAL flagged");
    check(band == 5'd0, "weak low: band at 0");
    check(cycles > 300 && cycles < 3 * 300, $sformatf("weak low: decided on the second window (%0d cycles)", cycles));
    check(seen_pulses == 0, "weak low: no signal_seen pulse");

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

    // A fine code in the low quarter steps band down once and searches again
    $display("case recentre low: data rate at band 12, fine 30");
    restart(dco(12, 30), STIMULUS_DATA);
    run_search(1'b0, cycles);
    expect_clean("recentre low band search");
    check(band == 5'd12, $sformatf("recentre low: band search ends at 12 (%0d)", band));
    run_search(1'b1, cycles);
    expect_clean("recentre low fine search");
    check(fine_bands.size() == 2 && fine_bands[0] == 12 && fine_bands[1] == 11,
          $sformatf("recentre low: fine searched at band 12, then 11 (%s)", band_list()));
    target = ideal_fine(11);
    check(band == 5'd11 && $abs(real'(fine) - target) <= 2.0,
          $sformatf("recentre low: fine %0d within 2 codes of %0.1f at band %0d", fine, target, band));

    // A fine code in the high quarter steps band up once
    $display("case recentre high: data rate rises to fine 220 after the band search");
    restart(dco(12, 100), STIMULUS_DATA);
    run_search(1'b0, cycles);
    check(band == 5'd12, $sformatf("recentre high: band search ends at 12 (%0d)", band));
    data_rate = dco(12, 220);
    run_search(1'b1, cycles);
    expect_clean("recentre high fine search");
    check(fine_bands.size() == 2 && fine_bands[0] == 12 && fine_bands[1] == 13,
          $sformatf("recentre high: fine searched at band 12, then 13 (%s)", band_list()));
    target = ideal_fine(13);
    check(band == 5'd13 && $abs(real'(fine) - target) <= 2.0,
          $sformatf("recentre high: fine %0d within 2 codes of %0.1f at band %0d", fine, target, band));

    // Band 31 keeps a high fine code
    $display("case recentre at the top: data rate at band 31, fine 220");
    restart(dco(31, 220), STIMULUS_DATA);
    run_search(1'b0, cycles);
    expect_clean("recentre at the top band search");
    run_search(1'b1, cycles);
    expect_clean("recentre at the top fine search");
    target = ideal_fine(31);
    check(fine_bands.size() == 1 && band == 5'd31 && $abs(real'(fine) - target) <= 2.0,
          $sformatf("recentre at the top: no step from band 31, fine %0d near %0.1f (%s)", fine, target,
                    band_list()));

    // Watch windows report a stuck input as quiet and sampler noise as noisy
    $display("case watch quiet: the samplers stop toggling");
    restart(dco(0, 0), STIMULUS_DEAD);
    watch_windows(4);
    expect_reports("watch quiet", 4, 1'b1, 1'b0);
    check(report_gap >= WINDOW_CYCLES - 4 && report_gap <= WINDOW_CYCLES + 4,
          $sformatf("watch quiet: windows run back to back, %0d cycles apart", report_gap));
    watch = 1'b0;
    repeat (2 * WINDOW_CYCLES) @(negedge clk2g);
    check(quiet_pulses == 4 && dut.search == 4'd0,
          $sformatf("watch quiet: no report once watch falls, search idle (%0d)", quiet_pulses));

    $display("case watch noisy: edge samples flip between equal data bits");
    restart(dco(0, 0), STIMULUS_NOISE);
    watch_windows(4);
    expect_reports("watch noisy", 4, 1'b0, 1'b1);

    $display("case watch noisy: only edge 7 differs, closing on the next q0");
    restart(dco(0, 0), STIMULUS_FIXED);
    fixed_q = 16'h8000;
    watch_windows(2);
    expect_reports("watch edge 7", 2, 1'b0, 1'b1);

    $display("case watch clean: edge 7 between unequal data bits");
    restart(dco(0, 0), STIMULUS_FIXED);
    fixed_q = 16'h4000;
    watch_windows(2);
    expect_reports("watch edge 7 clean", 2, 1'b0, 1'b0);

    // Clean streams give no report
    $display("case watch clean: PRBS7 at the DCO rate");
    restart(dco(0, 0), STIMULUS_DATA);
    watch_windows(4);
    expect_reports("watch PRBS", 4, 1'b0, 1'b0);

    $display("case watch clean: alternating data");
    restart(dco(0, 0), STIMULUS_FIXED);
    fixed_q = 16'h3333;
    watch_windows(4);
    expect_reports("watch alternating", 4, 1'b0, 1'b0);

    // A band search started in a watch window drops the window and measures afresh
    $display("case watch abort: start_band in the middle of a window");
    restart(dco(0, 0), STIMULUS_FIXED);
    fixed_q = 16'h3333;
    watch = 1'b1;
    repeat (WINDOW_CYCLES + 150) @(negedge clk2g);
    check(dut.engine == 3'd2, "watch abort: a window is counting");
    watch      = 1'b0;
    start_band = 1'b1;
    stimulus   = STIMULUS_DEAD;
    @(negedge clk2g);
    start_band = 1'b0;
    quiet_pulses = 0;
    noisy_pulses = 0;
    low_cycles = 0;
    cycles = 1;
    while (!done && cycles < 3 * WINDOW_CYCLES) begin
      @(negedge clk2g);
      low_cycles += force_low;
      cycles++;
    end
    check(done && no_signal && cycles >= WINDOW_CYCLES - 4 && cycles <= WINDOW_CYCLES + 4,
          $sformatf("watch abort: NO_SIGNAL on one fresh window (%0d cycles, done %b)", cycles, done));
    check(low_cycles == 0, $sformatf("watch abort: the band search never reaches the low trims (%0d cycles)",
                                     low_cycles));
    check(quiet_pulses == 0 && noisy_pulses == 0, "watch abort: no watch report during the band search");

    finish_bench();
  end

endmodule
