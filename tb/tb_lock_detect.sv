// =============================================================================
// tb_lock_detect.sv      Self-checking bench of the lock detector
// =============================================================================

`timescale 1ps/1ps

module tb_lock_detect;

  localparam int unsigned RefHalfPeriod = 2083;
  localparam int          LockWords     = 64;
  localparam int          LockSumMax    = 16;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              load = 1'b0;
  logic              mask = 1'b0;
  logic              enable = 1'b0;
  logic signed [4:0] word = '0;
  logic              update = 1'b0;
  logic        [7:0] fine = 8'd128;
  logic              lock;
  logic              lol;

  `include "tb_check.svh"

  lock_detect dut (
    .clk_i    (clk),
    .rst_ni   (rst_n),
    .load_i   (load),
    .mask_i   (mask),
    .enable_i (enable),
    .word_i   (word),
    .update_i (update),
    .fine_i   (fine),
    .lock_o   (lock),
    .lol_o    (lol)
  );

  always #RefHalfPeriod clk = !clk;

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  // One REF cycle. The code changes just after an update edge, as the
  // filter's code register does.
  task automatic cycle(input int word_value, input logic enable_value = 1'b1,
                       input logic update_value = 1'b0, input int fine_after = -1);
    @(negedge clk);
    word   = 5'(word_value);
    enable = enable_value;
    update = update_value;
    @(posedge clk);
    #1;
    if (update_value && fine_after >= 0) fine = 8'(fine_after);
    update = 1'b0;
  endtask

  task automatic words(input int count, input int word_value);
    repeat (count) cycle(word_value);
  endtask

  // Unit words alternating from +1, so their sum is 0 or +1
  task automatic unit_words(input int count);
    for (int k = 0; k < count; k++) cycle(k % 2 == 0 ? 1 : -1);
  endtask

  // Unit words of the given sum, the pairs of +1 and -1 first
  task automatic unit_block(input int count, input int sum);
    int magnitude;

    magnitude = sum < 0 ? -sum : sum;
    unit_words(count - magnitude);
    words(magnitude, sum < 0 ? -1 : 1);
  endtask

  // Pairs of unit words in filter order, an update on the second word of
  // every pair with the code left at 128.
  task automatic pairs(input int count);
    repeat (count) begin
      cycle(1);
      cycle(-1, 1'b1, 1'b1, 128);
    end
  endtask

  task automatic load_cycles(input int cycles);
    @(negedge clk);
    load   = 1'b1;
    enable = 1'b0;
    repeat (cycles) @(posedge clk);
    #1;
    load = 1'b0;
    fine = 8'd128;
  endtask

  task automatic lock_up(input string name);
    load_cycles(2);
    unit_words(LockWords);
    check({name, ": locked"}, lock, 1);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    @(posedge clk);
    #1;
    check("lock in reset", lock, 0);
    check("lol in reset", lol, 0);
    @(negedge clk);
    rst_n = 1'b1;

    // LOCK at the 64th unit word and not the 63rd, words of either sign
    load_cycles(2);
    for (int k = 1; k <= LockWords; k++) begin
      cycle(k % 2 == 1 ? 1 : -1);
      if (k == LockWords - 1) check("no lock after 63 unit words", lock, 0);
    end
    check("lock after 64 unit words", lock, 1);
    check("no lol after lock", lol, 0);
    pairs(40);
    check("lock held over 40 pairs with updates", lock, 1);

    // a word of 3 restarts the count
    load_cycles(2);
    words(40, 1);
    cycle(3);
    unit_words(LockWords - 1);
    check("no lock on 63 unit words after a word of 3", lock, 0);
    cycle(1);
    check("lock on the 64th unit word after a word of 3", lock, 1);
    load_cycles(2);
    words(LockWords - 1, 1);
    cycle(-3);
    cycle(1);
    check("no lock after a word of -3 as the 64th", lock, 0);
    unit_words(LockWords - 2);
    check("no lock on 63 unit words after a word of -3", lock, 0);
    cycle(-1);
    check("lock on the 64th unit word after a word of -3", lock, 1);

    // a one-sided block restarts, and the next block of 64 locks
    for (int sign = 1; sign >= -1; sign -= 2) begin
      load_cycles(2);
      words(LockWords, sign);
      check($sformatf("no lock on 64 words of %0d", sign), lock, 0);
      unit_words(LockWords - 1);
      check($sformatf("no lock on 63 balanced words after %0d", sign), lock, 0);
      cycle(-1);
      check($sformatf("lock on the next block after %0d", sign), lock, 1);
    end

    // sum of the 64 words at the bound and beyond it
    for (int sign = 1; sign >= -1; sign -= 2) begin
      load_cycles(2);
      unit_block(LockWords, sign * LockSumMax);
      check($sformatf("lock at a sum of %0d", sign * LockSumMax), lock, 1);
      load_cycles(2);
      unit_block(LockWords, sign * (LockSumMax + 2));
      check($sformatf("no lock at a sum of %0d", sign * (LockSumMax + 2)), lock, 0);
      unit_block(LockWords - 1, sign * (LockSumMax - 1));
      check($sformatf("no lock on 63 words after a sum of %0d", sign * (LockSumMax + 2)),
            lock, 0);
      cycle(sign);
      check($sformatf("lock on the block after a sum of %0d", sign * (LockSumMax + 2)),
            lock, 1);
    end

    // a word of 3, the mask, a loss and a load each clear the sum
    load_cycles(2);
    words(40, 1);
    cycle(3);
    unit_block(LockWords, LockSumMax);
    check("sum cleared by a word of 3", lock, 1);

    load_cycles(2);
    words(40, 1);
    mask = 1'b1;
    cycle(1);
    mask = 1'b0;
    unit_block(LockWords, -LockSumMax);
    check("sum cleared by the mask", lock, 1);

    load_cycles(2);
    words(39, 1);
    cycle(1, 1'b1, 1'b1, 0);
    cycle(1);
    check("lol at code 0 before lock", lol, 1);
    fine = 8'd128;
    unit_block(LockWords, LockSumMax);
    check("sum cleared by a loss", lock, 1);

    load_cycles(2);
    words(40, -1);
    load_cycles(1);
    unit_block(LockWords, -LockSumMax);
    check("sum cleared by a load", lock, 1);

    // words without the enable leave the count and the window as they are
    load_cycles(2);
    words(32, 1);
    repeat (5) cycle(7, 1'b0);
    repeat (8) cycle(15, 1'b0);
    check("no lol on saturated words without the enable", lol, 0);
    words(31, -1);
    check("no lock on 63 enabled unit words", lock, 0);
    cycle(1);
    check("lock on the 64th enabled unit word", lock, 1);
    load_cycles(2);
    words(7, 15);
    cycle(-15, 1'b0);
    check("no lol on a saturated word without the enable", lol, 0);
    cycle(-15);
    check("lol on the eighth enabled saturated word", lol, 1);

    // lock held through single larger words
    lock_up("larger words");
    cycle(5);
    check("lock held after a word of 5", lock, 1);
    words(3, 1);
    cycle(-15);
    check("lock held after a word of -15", lock, 1);
    words(3, -1);
    cycle(15);
    words(2, 1);
    cycle(-7);
    check("lock held after a word of -7", lock, 1);
    check("no lol after single larger words", lol, 0);

    // eight saturated words in 16 and not seven
    // Saturated words at 0, 2 to 12 and 16 put seven in every 16 words.
    // One more at 15 puts eight in words 0 to 15.
    lock_up("seven saturated");
    for (int k = 0; k <= 12; k++) cycle(k % 2 == 1 ? 1 : (k % 4 == 0 ? 15 : -15));
    words(3, 1);
    cycle(-15);
    check("no lol on 7 saturated words in 16", lol, 0);
    check("lock held on 7 saturated words in 16", lock, 1);

    lock_up("eight saturated");
    for (int k = 0; k <= 12; k++) cycle(k % 2 == 1 ? -1 : (k % 4 == 0 ? -15 : 15));
    words(2, 1);
    check("no lol before the eighth saturated word", lol, 0);
    cycle(15);
    check("lol on 8 saturated words in 16", lol, 1);
    check("lock cleared by lol", lock, 0);

    // The window starts empty after the loss, and the flag stays set.
    for (int k = 0; k < 7; k++) cycle(15);
    unit_words(LockWords - 1);
    check("no lock on 63 unit words after the loss", lock, 0);
    cycle(1);
    check("lock again after the loss", lock, 1);
    check("lol sticky through a new lock", lol, 1);

    // eight saturated words in a row before lock
    load_cycles(2);
    words(7, -15);
    check("no lol on 7 saturated words unlocked", lol, 0);
    cycle(-15);
    check("lol on 8 saturated words unlocked", lol, 1);

    // load clears the sticky flag
    load_cycles(1);
    check("lol cleared by load", lol, 0);
    check("lock cleared by load", lock, 0);

    // fine code at each rail after an update
    for (int rail = 0; rail < 2; rail++) begin
      int code;
      int near;

      code = rail == 0 ? 0 : 255;
      near = rail == 0 ? 1 : 254;
      lock_up($sformatf("rail %0d", code));
      cycle(1);
      cycle(-1, 1'b1, 1'b1, near);
      cycle(1);
      check($sformatf("no lol at code %0d", near), lol, 0);
      cycle(-1, 1'b1, 1'b1, code);
      check($sformatf("no lol on the update edge to code %0d", code), lol, 0);
      cycle(1);
      check($sformatf("lol at code %0d after an update", code), lol, 1);
      check($sformatf("lock cleared at code %0d", code), lock, 0);

      // checked once an update, and the word of the loss cycle is dropped
      load_cycles(1);
      fine = 8'(code);
      unit_words(4);
      check($sformatf("no lol at code %0d without an update", code), lol, 0);
      unit_words(LockWords - 6);
      cycle(-1, 1'b1, 1'b1, code);
      cycle(1);
      check($sformatf("lol at code %0d on the 64th word", code), lol, 1);
      check($sformatf("no lock when lol shares the 64th word, code %0d", code), lock, 0);
      fine = 8'd128;
      unit_words(LockWords - 1);
      check($sformatf("no lock on 63 words after the loss at code %0d", code), lock, 0);
      cycle(1);
      check($sformatf("lock on 64 words after the loss at code %0d", code), lock, 1);
    end

    // mask holds the count and the window at zero and blocks both events
    load_cycles(2);
    unit_words(LockWords - 1);
    mask = 1'b1;
    unit_words(3);
    check("no lock under the mask", lock, 0);
    mask = 1'b0;
    unit_words(LockWords - 1);
    check("count cleared by the mask", lock, 0);
    cycle(1);
    check("lock on 64 words after the mask", lock, 1);

    mask = 1'b1;
    words(16, 15);
    cycle(1);
    cycle(-1, 1'b1, 1'b1, 255);
    cycle(1);
    check("no lol on saturated words and a rail under the mask", lol, 0);
    check("lock held under the mask", lock, 1);
    cycle(-1, 1'b1, 1'b1, 0);
    mask = 1'b0;
    cycle(1);
    check("no lol for an update made under the mask", lol, 0);
    fine = 8'd128;
    words(7, -15);
    check("window cleared by the mask", lol, 0);
    cycle(-15);
    check("lol after the mask", lol, 1);

    // asynchronous reset
    lock_up("reset");
    #700;
    rst_n = 1'b0;
    #10;
    check("lock after asynchronous reset", lock, 0);
    check("lol after asynchronous reset", lol, 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
