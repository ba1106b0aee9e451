// RX16 lane logic bench

`timescale 1ps/1ps

module tb_rx16;

  localparam int FRACTION = 12;

  `include "bench_check.svh"

  // Build a cycle of q from nine data bits and an edge rule
  // Rule 0 puts the later data bit on each edge (late), 1 the earlier (early).
  function automatic logic [15:0] pattern(input logic [8:0] data, input int rule);
    logic [15:0] word;
    for (int j = 0; j < 8; j++) begin
      word[2*j]   = data[j];
      word[2*j+1] = (rule == 0) ? data[j+1] : data[j];
    end
    return word;
  endfunction

  logic [15:0] late_q, early_q, quiet_q;

  initial begin
    late_q  = pattern(9'b0_1010_1010, 0);
    early_q = pattern(9'b0_1010_1010, 1);
    quiet_q = 16'haaaa;
  end

  // Lane under test
  // rst_n starts unknown, so the first case drives it low with an edge and
  // the lane is in reset from time 0.
  logic        rst_n;
  logic        resume = 1'b0;
  logic [15:0] q = 16'haaaa;
  logic [4:0]  preset_band = '0;
  logic [7+FRACTION:0] preset_fine = '0;
  logic [39:0] preset_trims = '0;
  logic [5:0]  preset_eqos = '0;
  logic [3:0]  preset_boost = '0, preset_kp = '0, preset_ki = '0;
  logic        pclk = 1'b0, presetn = 1'b0, psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [4:0]  band;
  logic [7:0]  fine, lvl, early_count, late_count;
  logic [39:0] trims;
  logic [5:0]  eqos;
  logic        cal, word_valid, word_clk;
  logic [31:0] word;
  logic [31:0] prdata;
  logic        pready, pslverr, locked;
  logic [3:0]  state, cause;

  rx_digital #(.FRACTION(FRACTION)) dut (.*);

  // Watch cal on every edge of every resume case
  always @(posedge clk2g or negedge clk2g)
    if (resume && cal !== 1'b0) begin
      errors++;
      $display("FAIL cal is %b at %0t ps", cal, $time);
    end

  function automatic logic [7:0] expected_lvl(input logic [3:0] code);
    int limited;
    limited = (code > 12) ? 12 : code;
    for (int index = 0; index < 4; index++)
      expected_lvl[2*index +: 2] = 2'((limited + 3 - index) / 4);
  endfunction

  task automatic start_lane(input bit strap, input logic [7:0] code, input logic [3:0] kp,
                            input logic [3:0] ki, input logic [15:0] held);
    rst_n        = 1'b0;
    resume       = strap;
    q            = held;
    preset_band  = 5'd19;
    preset_fine  = {code, 12'h5a3};
    preset_trims = {5'd31, 5'd17, 5'd9, 5'd3, 5'd24, 5'd12, 5'd6, 5'd1};
    preset_eqos  = 6'd45;
    preset_boost = 4'd7;
    preset_kp    = kp;
    preset_ki    = ki;
  endtask

  task automatic expect_outputs(input bit strap, input string when);
    if (strap) begin
      check(band === preset_band, {when, ": band equals preset"});
      check(fine === preset_fine[7+FRACTION:FRACTION], {when, ": fine equals preset"});
      check(trims === preset_trims, {when, ": trims equal preset"});
      check(eqos === preset_eqos, {when, ": eqos equals preset"});
      check(lvl === expected_lvl(preset_boost), {when, ": lvl follows preset boost"});
      check(state === 4'd0 || state === 4'd7, {when, ": state RESET, then TRACKING"});
    end else begin
      check(band === 5'd0, {when, ": band at slowest code"});
      check(fine === 8'd0, {when, ": fine at 0"});
      check(eqos === 6'd0, {when, ": eqos at 0"});
      if (dut.resume_port.sampled) begin
        check(lvl === expected_lvl(4'd12), {when, ": lvl follows the configured boost"});
        check(trims === {8{5'd15}} || trims === 40'd0, {when, ": trims at 0 or forced high"});
      end else begin
        check(lvl === 8'd0, {when, ": lvl at 0"});
        check(trims === 40'd0, {when, ": trims at 0"});
      end
    end
    check(cal === 1'b0, {when, ": cal low"});
  endtask

  // Phase detector under test on its own
  logic [15:0]       pd_q = '0;
  logic              pd_rst_n = 1'b0;
  logic signed [4:0] pd_sum;
  logic [3:0]        pd_early, pd_late;

  cdr_pd detector (.clk2g(clk2g), .rst_n(pd_rst_n), .q(pd_q), .vote_sum(pd_sum),
                   .early_count(pd_early), .late_count(pd_late));

  // Count votes the way the detector groups them
  task automatic reference_votes(input logic [15:0] previous, input logic [15:0] current,
                                 output int early, output int late);
    logic earlier, edge_bit, later;
    early = 0;
    late  = 0;
    for (int j = 0; j < 8; j++) begin
      earlier  = (j == 7) ? previous[14] : current[2*j];
      edge_bit = (j == 7) ? previous[15] : current[2*j+1];
      later    = (j == 7) ? current[0]   : current[2*j+2];
      if (earlier != later && edge_bit == later)   late++;
      if (earlier != later && edge_bit == earlier) early++;
    end
  endtask

  task automatic hold_pd(input logic [15:0] value, input int sum, input int early, input int late,
                         input string name);
    pd_q = value;
    repeat (4) @(posedge clk2g);
    #1;
    check(pd_sum == sum, $sformatf("%s pattern gives sum %0d (got %0d)", name, sum, pd_sum));
    check(pd_early == early && pd_late == late,
          $sformatf("%s pattern gives %0d early, %0d late (got %0d, %0d)", name, early, late, pd_early, pd_late));
  endtask

  // Stream bits for the deserialiser
  logic [15:0] sent [$];
  always @(posedge clk2g) sent.push_back(q);

  int first_change, latency_edges, rail_edge, held_edges;
  logic [7:0] previous_fine;

  initial begin
    // Resume preset through reset
    $display("case resume: presets through reset and after release");
    start_lane(1'b1, 8'd137, 4'd4, 4'd4, quiet_q);
    repeat (5) @(negedge clk2g) expect_outputs(1'b1, "in reset");
    rst_n = 1'b1;
    repeat (40) @(negedge clk2g) expect_outputs(1'b1, "after release");
    check(dut.resume_port.track === 1'b1, "loop tracking after resume");
    check(state === 4'd7 && locked === 1'b1 && cause === 4'd0, "state TRACKING and locked after resume");

    // Without resume the lane leaves reset into the band search
    $display("case cold: reset values, then the band search without resume");
    start_lane(1'b0, 8'd137, 4'd4, 4'd4, late_q);
    repeat (5) @(negedge clk2g) expect_outputs(1'b0, "in reset");
    check(state === 4'd0 && cause === 4'd0 && locked === 1'b0, "state RESET in reset");
    rst_n = 1'b1;
    repeat (60) @(negedge clk2g) expect_outputs(1'b0, "after release");
    check(state === 4'd1 && cause === 4'd0 && locked === 1'b0, "state BAND_SEARCH after release");
    check(trims === {8{5'd15}}, "trims forced high for the first no-signal window");

    // Phase detector patterns
    $display("case detector: early, late and quiet patterns");
    pd_q = quiet_q;
    repeat (2) @(posedge clk2g);
    pd_rst_n = 1'b1;
    hold_pd(late_q, 8, 0, 8, "late");
    hold_pd(early_q, -8, 8, 0, "early");
    hold_pd(quiet_q, 0, 0, 0, "quiet");
    hold_pd(16'hffff, 0, 0, 0, "all ones");
    hold_pd(16'h0000, 0, 0, 0, "all zeros");

    // The last pair closes on the next cycle's q0
    $display("case detector: pair 7 across cycles");
    pd_q = 16'hffff;
    repeat (2) @(posedge clk2g);
    #1 pd_q = 16'h0000;
    repeat (2) @(posedge clk2g);
    #1 check(pd_sum == -1 && pd_early == 1 && pd_late == 0, "pair 7 with its edge equal to the earlier bit is early");
    pd_q = 16'h7fff;
    repeat (2) @(posedge clk2g);
    #1 pd_q = 16'h0000;
    repeat (2) @(posedge clk2g);
    #1 check(pd_sum == 1 && pd_early == 0 && pd_late == 1, "pair 7 with its edge equal to the later bit is late");
    pd_q = 16'h7fff;
    repeat (2) @(posedge clk2g);
    #1 pd_q = 16'hffff;
    repeat (2) @(posedge clk2g);
    #1 check(pd_sum == 0 && pd_early == 0 && pd_late == 0, "pair 7 without a transition gives no vote");

    // Random cycles against the reference count
    $display("case detector: 300 random cycles");
    begin
      logic [15:0] history [$];
      int early, late, seed;
      seed = 16;
      history = {};
      for (int cycle = 0; cycle < 300; cycle++) begin
        @(negedge clk2g);
        pd_q = 16'($random(seed));
        history.push_back(pd_q);
        if (history.size() > 3) begin
          reference_votes(history[history.size() - 4], history[history.size() - 3], early, late);
          check(pd_early == early && pd_late == late && pd_sum == late - early,
                $sformatf("random cycle %0d votes", cycle));
        end
      end
    end

    // Deserialiser order and cadence
    $display("case deser: bit order, word_valid and word_clk");
    start_lane(1'b0, 8'd0, 4'd0, 4'd0, 16'h0000);
    @(negedge clk2g) rst_n = 1'b1;
    begin
      int seed, valid_count, edge_index, previous_valid, clock_high;
      seed = 7;
      valid_count = 0;
      previous_valid = -1;
      clock_high = 0;
      for (edge_index = 0; edge_index < 200; edge_index++) begin
        @(negedge clk2g);
        q = 16'($random(seed));
        if (word_clk) clock_high++;
        if (word_valid) begin
          logic [31:0] expected;
          logic [15:0] cycle_q;
          int last;
          last = sent.size() - 1;
          for (int cycle = 0; cycle < 4; cycle++) begin
            cycle_q = sent[last - 3 + cycle];
            for (int j = 0; j < 8; j++)
              expected[8*cycle + j] = cycle_q[2*j];
          end
          check(word === expected, $sformatf("word %h equals the last four cycles, earliest in bit 0 (%h)", word, expected));
          if (previous_valid >= 0)
            check(edge_index - previous_valid == 4, "word_valid every fourth cycle");
          previous_valid = edge_index;
          valid_count++;
        end
      end
      check(valid_count >= 48, "deserialiser produced words");
      check(clock_high >= 99 && clock_high <= 101, $sformatf("word_clk high half the time (%0d of 200)", clock_high));
    end

    // Loop direction, latency and tally
    for (int rule = 0; rule < 2; rule++) begin
      $display("case loop: sustained %s pattern", rule == 0 ? "late" : "early");
      start_lane(1'b1, 8'd128, 4'd4, 4'd4, quiet_q);
      preset_fine = {8'd128, 12'h800};
      repeat (3) @(negedge clk2g);
      rst_n = 1'b1;
      repeat (30) @(negedge clk2g);
      check(fine === 8'd128, "fine holds the preset with no transitions");
      q = (rule == 0) ? late_q : early_q;
      first_change = -1;
      previous_fine = fine;
      for (int edge_index = 1; edge_index <= 900; edge_index++) begin
        @(negedge clk2g);
        if (first_change < 0 && fine !== 8'd128) begin
          int whole;
          first_change = edge_index;
          whole = edge_index - 5;
          check(whole >= 1 && whole <= 4, $sformatf("first update %0d edges after the switch", edge_index));
          check(fine == ((rule == 0) ? 127 + 8 * whole : 129 - 8 * whole),
                $sformatf("first update of fine (%0d) matches %0d voted cycles", fine, whole));
        end
        if (rule == 0) check(fine >= previous_fine, "fine never falls on a late pattern");
        else           check(fine <= previous_fine, "fine never rises on an early pattern");
        previous_fine = fine;
      end
      if (rule == 0) begin
        check(fine >= 8'd165, $sformatf("integral path raises fine beyond the proportional step (%0d)", fine));
        check(late_count == 8'd255 && early_count == 8'd0, "late tally saturates, early stays 0");
      end else begin
        check(fine <= 8'd91, $sformatf("integral path lowers fine beyond the proportional step (%0d)", fine));
        check(early_count == 8'd255 && late_count == 8'd0, "early tally saturates, late stays 0");
      end
    end

    // Latency of a partial and a whole window
    // A window whose first voted cycle is captured on edge 0 reaches fine on
    // edge 4 + n for n voted cycles, so a whole window takes 8 edges. The
    // first voted cycle carries 7 votes because pair 7 closes on a quiet cycle.
    $display("case loop: latency of a partial and a whole window");
    start_lane(1'b1, 8'd128, 4'd4, 4'd0, quiet_q);
    preset_fine = {8'd128, 12'h000};
    repeat (3) @(negedge clk2g);
    rst_n = 1'b1;
    repeat (30) @(negedge clk2g);
    q = late_q;
    latency_edges = 0;
    while (fine === 8'd128 && latency_edges < 40) begin
      @(negedge clk2g);
      latency_edges++;
    end
    begin
      int voted;
      voted = latency_edges - 5;
      check(voted >= 1 && voted <= 4 && fine == 127 + 8 * voted,
            $sformatf("first update after %0d edges gives %0d", latency_edges, fine));
      repeat (3) @(negedge clk2g);
      check(fine == 127 + 8 * voted, "fine holds between updates");
      @(negedge clk2g);
      check(fine == 8'd160, $sformatf("next whole window follows 4 edges later as 160 (%0d)", fine));
    end

    // Clamp at both rails
    // The resume port clamps the straps kp 15 and ki 15 to 4 and 4, so the
    // integrator needs about 520 cycles to reach each rail. Each hold stays below
    // the 1024 cycles after which a held rail ends TRACKING.
    $display("case loop: clamp at both rails");
    start_lane(1'b1, 8'd250, 4'd15, 4'd15, late_q);
    preset_fine = {8'd250, 12'hfff};
    repeat (3) @(negedge clk2g);
    rst_n = 1'b1;
    rail_edge = -1;
    for (int edge_index = 0; edge_index < 800; edge_index++) begin
      @(negedge clk2g);
      check(fine >= 8'd250, "fine stays at the top rail");
      if (rail_edge < 0 && fine == 8'd255) rail_edge = edge_index;
    end
    check(fine == 8'd255 && dut.loop_filter.integer_part == 8'd255, "top rail holds 255");
    check(dut.kp == 4'd4 && dut.ki == 4'd4, $sformatf("straps kp 15, ki 15 clamped to 4, 4 (%0d, %0d)",
                                                      dut.kp, dut.ki));
    check(state === 4'd7 && locked === 1'b1, "top rail: still TRACKING within the rail hold");

    // A rail held for 1024 cycles ends TRACKING, and the lane trains again from band 0
    $display("case loop: a held rail ends tracking");
    held_edges = 800 - rail_edge;
    while (state === 4'd7 && held_edges < 1200) begin
      @(negedge clk2g);
      held_edges++;
    end
    check(state === 4'd8 && cause === 4'd10 && locked === 1'b0,
          $sformatf("held rail: SIGNAL_WAIT with FINE_HELD (state %0d cause %0d)", state, cause));
    check(held_edges >= 1024 && held_edges <= 1024 + 12,
          $sformatf("held rail: TRACKING ends %0d cycles after fine reaches 255", held_edges));
    repeat (3) @(negedge clk2g);
    check(dut.resume_port.resumed === 1'b0 && dut.resume_port.track === 1'b0 && dut.losses === 8'd1,
          "held rail: resumed and track cleared, one loss counted");
    check(band === 5'd0 && fine === 8'd0 && trims === {8{5'd15}},
          $sformatf("held rail: band search from band 0, fine 0, trims forced high (%0d, %0d)", band, fine));
    held_edges = 0;
    while (state === 4'd8 && held_edges < 3 * 300) begin
      @(negedge clk2g);
      held_edges++;
    end
    check(state === 4'd1 && cause === 4'd10 && band === 5'd0,
          $sformatf("held rail: BAND_SEARCH once the samplers toggle at both trims (state %0d)", state));

    start_lane(1'b1, 8'd5, 4'd15, 4'd15, early_q);
    preset_fine = {8'd5, 12'h000};
    repeat (3) @(negedge clk2g);
    rst_n = 1'b1;
    repeat (800) begin
      @(negedge clk2g);
      check(fine <= 8'd5, "fine stays at the bottom rail");
    end
    check(fine == 8'd0 && dut.loop_filter.integer_part == 8'd0, "bottom rail holds 0");
    check(state === 4'd7 && locked === 1'b1, "bottom rail: still TRACKING within the rail hold");

    // Boost map
    $display("case boost: all sixteen codes");
    for (int code = 0; code < 16; code++) begin
      start_lane(1'b1, 8'd0, 4'd0, 4'd0, quiet_q);
      preset_boost = 4'(code);
      #1 check(lvl === expected_lvl(4'(code)), $sformatf("boost %0d gives lvl %b", code, lvl));
    end
    check(expected_lvl(4'd1) == 8'b00_00_00_01 && expected_lvl(4'd12) == 8'hff
          && expected_lvl(4'd15) == 8'hff, "boost map spot values");

    finish_bench();
  end

endmodule
