// =============================================================================
// tb_reset.sv      Reset test of the logic top, no unknown outputs
// =============================================================================

`timescale 1ps/1ps

module tb_reset;

  localparam int unsigned RefHalfPeriod = 2083;
  localparam int unsigned Seed          = 7;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        word_clk;
  logic [14:0] therm = '0;
  logic  [2:0] config_address = '0;
  logic [10:0] config_data = '0;
  logic [31:0] din;
  logic [20:0] dout;

  `include "tb_check.svh"
  int unknown = 0;
  int seed = Seed;

  assign din = {config_address, config_data, therm, word_clk, rst_n, ref_clk};

  imatra_logic dut (
    .din  (din),
    .dout (dout)
  );

  always #RefHalfPeriod ref_clk = !ref_clk;
  assign #1300 word_clk = ref_clk;

  // words of +1 and -1 in turn
  logic alternate = 1'b0;

  always @(posedge word_clk) begin
    if (alternate) therm <= therm == 15'h00ff ? 15'h007f : 15'h00ff;
  end

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  // The lock detector's flags are not on dout yet, so they are read inside
  // the top.
  task automatic check_known(input string what);
    if (!$isunknown({dout, dut.lock, dut.lol})) begin
      passed++;
    end else begin
      failed++;
      unknown++;
      $display("FAIL %s: dout = %b, lock = %b, lol = %b at %0t ps", what, dout, dut.lock,
               dut.lol, $time);
    end
  endtask

  // Known after every edge and in the middle of the cycle.
  task automatic run_checked(input int cycles, input string what, input logic randomize);
    repeat (cycles) begin
      @(negedge ref_clk);
      if (randomize) begin
        therm          = 15'($random(seed));
        config_address = 3'($random(seed));
        config_data    = 11'($random(seed));
      end
      check_known({what, ", mid-cycle"});
      @(posedge ref_clk);
      #1;
      check_known({what, ", after the edge"});
    end
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    // in reset, from the first REF edge
    @(posedge ref_clk);
    #1;
    run_checked(3, "in reset", 1'b0);
    check("fine in reset", dout[13:6], 128);
    check("coarse in reset", dout[5:0], 32);
    check("strobe in reset", dout[19], 0);
    check("gear in reset", dout[20], 0);
    check("lock in reset", dut.lock, 0);
    check("lol in reset", dut.lol, 0);

    // release, hold and tracking with random inputs
    @(negedge ref_clk);
    rst_n = 1'b1;
    run_checked(12, "hold", 1'b0);
    run_checked(200, "tracking with random inputs", 1'b1);

    // asynchronous assertion in mid-cycle
    #700;
    rst_n = 1'b0;
    #10;
    check_known("just after asynchronous reset");
    check("fine after asynchronous reset", dout[13:6], 128);
    check("coarse after asynchronous reset", dout[5:0], 32);
    check("gear after asynchronous reset", dout[20], 0);
    check("lock after asynchronous reset", dut.lock, 0);
    check("lol after asynchronous reset", dut.lol, 0);
    run_checked(3, "in second reset", 1'b1);

    @(negedge ref_clk);
    rst_n = 1'b1;
    run_checked(50, "after second release", 1'b1);

    // asynchronous assertion in the acquisition gear
    @(negedge ref_clk);
    rst_n          = 1'b0;
    therm          = '0;
    config_address = '0;
    config_data    = '0;
    run_checked(3, "in third reset", 1'b0);
    @(negedge ref_clk);
    rst_n = 1'b1;
    run_checked(2, "third release", 1'b0);
    // count 8 at 3 kp and 9 ki
    config_address = 3'd5;
    config_data    = 11'd1288;
    run_checked(1, "write of the acquire register", 1'b0);
    config_address = '0;
    config_data    = '0;
    run_checked(10, "acquisition gear", 1'b0);
    check("gear high before the third assertion", dout[20], 1);
    #700;
    rst_n = 1'b0;
    #10;
    check_known("just after assertion in the gear");
    check("gear after assertion in the gear", dout[20], 0);
    check("fine after assertion in the gear", dout[13:6], 128);
    run_checked(3, "in third reset", 1'b0);

    // asynchronous assertion in the lock gear, words of +1 and -1
    @(negedge ref_clk);
    rst_n     = 1'b1;
    therm     = 15'h00ff;
    alternate = 1'b1;
    run_checked(90, "tracking into the lock gear", 1'b0);
    check("lock before the fourth assertion", dut.lock, 1);
    #700;
    rst_n = 1'b0;
    #10;
    alternate = 1'b0;
    check_known("just after assertion in the lock gear");
    check("lock after assertion in the lock gear", dut.lock, 0);
    check("fine after assertion in the lock gear", dout[13:6], 128);
    run_checked(3, "in fourth reset", 1'b0);

    $display("reset_unknown = %0d", unknown);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
