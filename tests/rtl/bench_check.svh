// Bench clock and checks

  // Run clk2g at 2 GHz
  logic clk2g = 1'b0;
  always #250 clk2g = ~clk2g;

  // Count checks and failures
  int errors = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      errors++;
      $display("FAIL %s at %0t ps", what, $time);
    end
  endtask

  // Print the totals and end the run
  task automatic finish_bench();
    $display("checks = %0d", checks);
    $display("failures = %0d", errors);
    if (errors != 0) $fatal(1, "bench failed");
    $display("PASSED");
    $finish;
  endtask
