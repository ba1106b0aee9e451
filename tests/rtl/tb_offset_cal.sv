// Offset calibration bench

`timescale 1ps/1ps

module tb_offset_cal;

  `include "bench_check.svh"

  // Calibration under test
  logic        rst_n;
  logic [15:0] q = '0;
  logic        start = 1'b0;
  logic [5:0]  eqos;
  logic [39:0] trims;
  logic        done, eqos_saturated;
  logic [7:0]  trim_saturated;

  offset_cal dut (.*);

  // Behavioural samplers with the eq input shorted
  // Offsets are in microvolts at the sampler input. eqos adds 2 mV a step,
  // a trim step adds 3 mV, and the noise is 1 mV rms.
  localparam int EQOS_STEP  = 2000;
  localparam int TRIM_STEP  = 3000;
  localparam int NOISE      = 1000;

  int chain_offset;
  int sampler_offset [8];
  int seed = 11;

  function automatic int trim_of(input int sampler);
    return $signed(trims[5*sampler +: 5]);
  endfunction

  function automatic int residual(input int sampler);
    return chain_offset + sampler_offset[sampler] + EQOS_STEP * $signed(eqos) + TRIM_STEP * trim_of(sampler);
  endfunction

  always @(negedge clk2g) begin
    for (int sampler = 0; sampler < 8; sampler++) begin
      q[sampler]     = residual(sampler) + $dist_normal(seed, 0, NOISE) > 0;
      q[sampler + 8] = residual(sampler) + $dist_normal(seed, 0, NOISE) > 0;
    end
  end

  // Count the decisions of each step
  int step_cycles, fewest_decisions;
  logic [15:0] step_mask;

  always @(posedge clk2g) begin
    if (dut.step == 3'd2) begin
      step_cycles++;
      step_mask = dut.mask;
    end else if (dut.step == 3'd3) begin
      if (step_cycles * $countones(step_mask) < fewest_decisions)
        fewest_decisions = step_cycles * $countones(step_mask);
      step_cycles = 0;
    end
  end

  // Watch that the trims stay at 0 while eqos is searched
  int trims_moved;

  always @(posedge clk2g)
    if (dut.step != 3'd0 && dut.on_eqos && trims !== 40'd0)
      trims_moved++;

  task automatic calibrate(input int chain, output int cycles);
    chain_offset = chain;
    rst_n = 1'b0;
    fewest_decisions = 1 << 30;
    step_cycles = 0;
    trims_moved = 0;
    repeat (3) @(negedge clk2g);
    rst_n = 1'b1;
    repeat (3) @(negedge clk2g);
    start = 1'b1;
    @(negedge clk2g);
    start = 1'b0;
    cycles = 0;
    while (!done && cycles < 40000) begin
      @(negedge clk2g);
      cycles++;
    end
    check(done === 1'b1, $sformatf("calibration ends within 40000 cycles (%0d)", cycles));
    check(fewest_decisions >= 256, $sformatf("every step takes at least 256 decisions (%0d)", fewest_decisions));
    check(trims_moved == 0, "trims stay at 0 during the eqos search");
  endtask

  // Expect eqos near the value that cancels the mean of the data samplers
  task automatic expect_eqos(input string name);
    int ideal;
    ideal = -(chain_offset + (sampler_offset[0] + sampler_offset[2] + sampler_offset[4]
                              + sampler_offset[6]) / 4) / EQOS_STEP;
    if (ideal > 31) ideal = 31;
    if (ideal < -32) ideal = -32;
    check($signed(eqos) >= ideal - 3 && $signed(eqos) <= ideal + 3,
          $sformatf("%s: eqos %0d within 3 steps of %0d", name, $signed(eqos), ideal));
  endtask

  task automatic expect_trimmed(input string name, input int sampler);
    check(residual(sampler) >= -4000 && residual(sampler) <= 4000,
          $sformatf("%s: sampler %0d residual %0d uV within 4 mV (trim %0d)", name, sampler,
                    residual(sampler), trim_of(sampler)));
  endtask

  int cycles;

  initial begin
    rst_n = 1'b0;

    $display("case positive: chain +41 mV, samplers within 15 mV");
    sampler_offset = '{5000, -8000, 3000, 12000, -6000, -15000, 2000, 9000};
    calibrate(41000, cycles);
    expect_eqos("positive");
    for (int sampler = 0; sampler < 8; sampler++)
      expect_trimmed("positive", sampler);
    check(!eqos_saturated && trim_saturated == 8'd0, "positive: no saturation flag");
    $display("positive: eqos %0d in %0d cycles", $signed(eqos), cycles);

    $display("case negative: chain -55 mV");
    sampler_offset = '{-4000, 7000, 6000, -11000, 1000, 14000, -3000, 0};
    calibrate(-55000, cycles);
    expect_eqos("negative");
    for (int sampler = 0; sampler < 8; sampler++)
      expect_trimmed("negative", sampler);
    check(!eqos_saturated && trim_saturated == 8'd0, "negative: no saturation flag");

    $display("case trim rail: sampler 5 at +70 mV, beyond the trim");
    sampler_offset = '{2000, -3000, 1000, 4000, -2000, 70000, 0, 5000};
    calibrate(20000, cycles);
    expect_eqos("trim rail");
    check(trim_of(5) == -16, $sformatf("trim rail: sampler 5 ends on -16 (%0d)", trim_of(5)));
    check(trim_saturated == 8'b0010_0000 && !eqos_saturated,
          $sformatf("trim rail: only sampler 5 flagged (%b)", trim_saturated));
    for (int sampler = 0; sampler < 8; sampler++)
      if (sampler != 5) expect_trimmed("trim rail", sampler);

    $display("case trim rail: sampler 2 at -80 mV, beyond the trim");
    sampler_offset = '{1000, 2000, -80000, -1000, 3000, 0, -2000, 1000};
    calibrate(0, cycles);
    check(trim_of(2) == 15, $sformatf("low trim rail: sampler 2 ends on +15 (%0d)", trim_of(2)));
    check(trim_saturated == 8'b0000_0100, $sformatf("low trim rail: only sampler 2 flagged (%b)", trim_saturated));

    $display("case eqos rail: chain -90 mV, beyond eqos");
    sampler_offset = '{1000, -2000, 0, 3000, -1000, 2000, 1000, -3000};
    calibrate(-90000, cycles);
    check($signed(eqos) == 31, $sformatf("eqos rail: eqos ends on +31 (%0d)", $signed(eqos)));
    check(eqos_saturated, "eqos rail: eqos flagged");
    for (int sampler = 0; sampler < 8; sampler++)
      expect_trimmed("eqos rail", sampler);

    finish_bench();
  end

endmodule
