// PRBS7 checker bench

`timescale 1ps/1ps

module tb_prbs_chk;

  `include "bench_check.svh"

  // Checker under test
  logic        rst_n;
  logic        enable = 1'b0, clear = 1'b0;
  logic [31:0] word = '0;
  logic        word_valid = 1'b0;
  logic [15:0] error_count;
  logic        synchronised;
  logic [7:0]  clean_words;
  logic        sync_lost;
  logic [7:0]  sync_losses;

  prbs_chk dut (.*);

  // Count the sync_lost pulses and check each against a fall of synchronised
  // Take clear as the edge sees it and the outputs just after the edge.
  int   lost_pulses, lost_wrong;
  logic was_synchronised = 1'b0;

  always @(posedge clk2g) begin
    logic cleared;
    cleared = clear;
    #1;
    if (rst_n === 1'b1) begin
      lost_pulses += sync_lost;
      if (sync_lost !== (was_synchronised && !synchronised && !cleared)) lost_wrong++;
    end
    was_synchronised = synchronised;
  end

  // PRBS7 source, earliest bit in word[0]
  logic [6:0] source = 7'h7f;

  function automatic logic next_bit();
    logic feedback;
    feedback = source[6] ^ source[5];
    source   = {source[5:0], feedback};
    return feedback;
  endfunction

  function automatic logic [31:0] next_word();
    logic [31:0] bits;
    for (int n = 0; n < 32; n++)
      bits[n] = next_bit();
    return bits;
  endfunction

  // Send one word every four cycles, as the deserialiser does
  task automatic send(input logic [31:0] value);
    @(negedge clk2g);
    word       = value;
    word_valid = 1'b1;
    @(negedge clk2g);
    word_valid = 1'b0;
    repeat (2) @(negedge clk2g);
  endtask

  task automatic restart();
    rst_n  = 1'b0;
    enable = 1'b0;
    source = 7'h7f;
    lost_pulses = 0;
    lost_wrong  = 0;
    repeat (2) @(negedge clk2g);
    rst_n = 1'b1;
    @(negedge clk2g);
    clear  = 1'b1;
    enable = 1'b1;
    @(negedge clk2g);
    clear = 1'b0;
  endtask

  // Let the last word pass through the count
  task automatic drain();
    repeat (12) @(negedge clk2g);
  endtask

  // Synchronise on clean words, then lose the lock on LOSS_WORDS inverted words
  task automatic lose_sync();
    for (int index = 0; index < 5; index++) send(next_word());
    for (int index = 0; index < 8; index++) send(~next_word());
    drain();
  endtask

  int first_sync, injected, seed, last_error;
  logic [31:0] flips;

  initial begin
    rst_n = 1'b0;
    seed  = 5;

    $display("case clean: PRBS7 synchronises and counts clean words");
    restart();
    first_sync = -1;
    for (int index = 0; index < 300; index++) begin
      send(next_word());
      if (first_sync < 0 && synchronised) first_sync = index;
    end
    drain();
    check(first_sync >= 0 && first_sync <= 3, $sformatf("clean: synchronised by word %0d", first_sync));
    check(error_count == 16'd0, $sformatf("clean: no errors (%0d)", error_count));
    check(clean_words == 8'd255, $sformatf("clean: clean words saturate at 255 (%0d)", clean_words));

    $display("case errors: injected errors are counted exactly");
    restart();
    for (int index = 0; index < 10; index++) send(next_word());
    check(synchronised, "errors: synchronised before injection");
    injected = 0;
    for (int index = 0; index < 205; index++) begin
      flips = '0;
      if (index % 7 == 3) begin
        int count;
        count = 1 + $urandom(seed) % 8;
        while ($countones(flips) < count)
          flips[$urandom(seed) % 32] = 1'b1;
      end
      if (index == 50) flips = 32'h0000_0001;
      if (index == 51) flips = 32'h8000_0000;
      injected += $countones(flips);
      if (flips != 0) last_error = index;
      send(next_word() ^ flips);
      check(synchronised, $sformatf("errors: stays synchronised at word %0d", index));
    end
    drain();
    check(error_count == 16'(injected), $sformatf("errors: counted %0d of %0d injected", error_count, injected));
    check(clean_words == 8'(204 - last_error),
          $sformatf("errors: %0d clean words since the last error (%0d)", clean_words, 204 - last_error));

    $display("case missed lock: stuck at zero");
    restart();
    for (int index = 0; index < 200; index++) begin
      send(32'h0000_0000);
      check(!synchronised, "stuck at zero: never synchronised");
    end
    drain();
    check(clean_words == 0 && error_count == 0, "stuck at zero: no clean words, no count");

    $display("case missed lock: stuck at one");
    restart();
    for (int index = 0; index < 200; index++) begin
      send(32'hffff_ffff);
      check(!synchronised, "stuck at one: never synchronised");
    end
    drain();
    check(clean_words == 0 && error_count == 0, "stuck at one: no clean words, no count");

    $display("case missed lock: inverted PRBS7");
    restart();
    for (int index = 0; index < 200; index++) begin
      send(~next_word());
      check(!synchronised, "inverted: never synchronised");
    end
    drain();
    check(clean_words == 0, "inverted: no clean words");

    $display("case slip: a lost bit drops the lock and the checker synchronises again");
    restart();
    for (int index = 0; index < 20; index++) send(next_word());
    check(synchronised, "slip: synchronised before the slip");
    void'(next_bit());
    first_sync = -1;
    for (int index = 0; index < 40; index++) begin
      send(next_word());
      if (index > 0 && first_sync < 0 && !synchronised) first_sync = index;
    end
    drain();
    check(first_sync >= 7 && first_sync <= 10, $sformatf("slip: lock dropped after %0d words", first_sync));
    check(synchronised && clean_words >= 8'd20, $sformatf("slip: synchronised again, %0d clean words", clean_words));
    check(lost_pulses == 1 && lost_wrong == 0 && sync_losses == 8'd1,
          $sformatf("slip: one sync_lost pulse as the lock drops, sync_losses 1 (%0d pulses, %0d wrong, %0d)",
                    lost_pulses, lost_wrong, sync_losses));

    $display("case saturation: the count stops at 65535");
    restart();
    for (int index = 0; index < 4; index++) send(next_word());
    injected = 0;
    while (injected < 66000) begin
      for (int index = 0; index < 7; index++) begin
        send(~next_word());
        injected += 32;
      end
      send(next_word());
      if (injected == 224 * 100) begin
        drain();
        check(error_count == 16'(injected), $sformatf("saturation: exact count %0d below the rail", error_count));
      end
    end
    drain();
    check(error_count == 16'hffff, $sformatf("saturation: count holds 65535 (%0d)", error_count));
    for (int index = 0; index < 20; index++) send(~next_word());
    drain();
    check(error_count == 16'hffff, "saturation: count stays at 65535");

    $display("case enable: a disabled checker freezes, clear empties it");
    restart();
    for (int index = 0; index < 10; index++) send(next_word());
    send(next_word() ^ 32'h0000_0300);
    drain();
    enable = 1'b0;
    for (int index = 0; index < 10; index++) send(32'h5555_aaaa);
    drain();
    check(error_count == 16'd2 && synchronised, $sformatf("enable: frozen at 2 errors (%0d)", error_count));
    @(negedge clk2g) clear = 1'b1;
    @(negedge clk2g) clear = 1'b0;
    drain();
    check(error_count == 0 && !synchronised && clean_words == 0, "enable: clear empties the checker");
    check(lost_pulses == 0 && sync_losses == 8'd0, "enable: a clear is no loss of sync");

    $display("case sync losses: counted, kept through clear, saturating at 255");
    restart();
    lose_sync();
    check(!synchronised && lost_pulses == 1 && sync_losses == 8'd1,
          $sformatf("sync losses: one loss after eight bad words (%0d pulses, count %0d)", lost_pulses, sync_losses));
    lose_sync();
    check(sync_losses == 8'd2, $sformatf("sync losses: two losses (%0d)", sync_losses));
    @(negedge clk2g) clear = 1'b1;
    @(negedge clk2g) clear = 1'b0;
    drain();
    check(sync_losses == 8'd2 && !synchronised, $sformatf("sync losses: count kept through clear (%0d)", sync_losses));
    for (int loss = 2; loss < 256; loss++)
      lose_sync();
    check(sync_losses == 8'd255 && lost_pulses == 256 && lost_wrong == 0,
          $sformatf("sync losses: saturate at 255 after 256 losses (%0d, %0d pulses, %0d wrong)", sync_losses,
                    lost_pulses, lost_wrong));
    enable = 1'b0;
    rst_n  = 1'b0;
    @(negedge clk2g);
    check(sync_losses == 8'd0, "sync losses: reset clears the count");

    finish_bench();
  end

endmodule
