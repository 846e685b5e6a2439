// =============================================================================
// tb_check.svh      Counting check shared by the logic's testbenches
// =============================================================================
//
// Included inside a testbench module. Each check counts a pass or a failure
// and prints what it got; the bench prints the counts at its end.

  int passed = 0;
  int failed = 0;

  task automatic check(input string what, input int got, input int expected);
    if (got === expected) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: got %0d, expected %0d", what, got, expected);
    end
  endtask
