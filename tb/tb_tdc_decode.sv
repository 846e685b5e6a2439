// =============================================================================
// tb_tdc_decode.sv      Self-checking bench of the thermometer decoder
// =============================================================================

`timescale 1ps/1ps

module tb_tdc_decode;

  localparam int unsigned RefHalfPeriod = 2083;
  localparam int unsigned WordClockDelay = 1300;

  logic              clk = 1'b0;
  logic              word_clk;
  logic              rst_n = 1'b0;
  logic       [14:0] therm = '0;
  logic              capture_first = 1'b0;
  logic signed [4:0] word;
  logic              saturated_high;
  logic              saturated_low;
  logic signed [5:0] pair_sum;

  `include "tb_check.svh"

  tdc_decode dut (
    .clk_i            (clk),
    .word_clk_i       (word_clk),
    .rst_ni           (rst_n),
    .therm_i          (therm),
    .capture_first_i  (capture_first),
    .word_o           (word),
    .saturated_high_o (saturated_high),
    .saturated_low_o  (saturated_low),
    .pair_sum_o       (pair_sum)
  );

  always #RefHalfPeriod clk = !clk;
  assign #WordClockDelay word_clk = clk;

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  // Inputs change on the falling edge, after the word clock. The word is
  // checked once the word clock after the next REF rise has taken it.
  task automatic sample(input logic [14:0] pattern, input logic capture);
    @(negedge clk);
    therm         = pattern;
    capture_first = capture;
    @(posedge clk);
    @(posedge word_clk);
    #1;
  endtask

  function automatic logic [14:0] thermometer(input int ones);
    return 15'((32'd1 << ones) - 1);
  endfunction

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    int          file;
    int          expected;
    logic [14:0] pattern;
    string       line;

    repeat (2) @(posedge clk);
    rst_n = 1'b1;

    // every clean count
    for (int ones = 0; ones <= 15; ones++) begin
      sample(thermometer(ones), 1'b0);
      check($sformatf("word of %0d ones", ones), word, 2 * ones - 15);
      check($sformatf("high flag at %0d ones", ones), saturated_high, ones == 15);
      check($sformatf("low flag at %0d ones", ones), saturated_low, ones == 0);
    end

    // bubbles
    file = $fopen("tests/cases/tdc_decode_bubbles.txt", "r");
    if (file == 0) begin
      failed++;
      $display("FAIL cannot open tests/cases/tdc_decode_bubbles.txt");
    end else begin
      while (!$feof(file)) begin
        if ($fgets(line, file) == 0) break;
        if (line.len() < 2 || line[0] == "#") continue;
        if ($sscanf(line, "%b %d", pattern, expected) != 2) begin
          failed++;
          $display("FAIL garbled case line: %s", line);
          continue;
        end
        sample(pattern, 1'b0);
        check($sformatf("word of %b", pattern), word, expected);
      end
      $fclose(file);
    end

    // pair sums in both orders
    sample(thermometer(11), 1'b0);
    sample(thermometer(6), 1'b1);
    check("pair +7 then -3", pair_sum, 4);
    sample(thermometer(6), 1'b0);
    sample(thermometer(11), 1'b1);
    check("pair -3 then +7", pair_sum, 4);
    sample(thermometer(15), 1'b0);
    sample(thermometer(15), 1'b1);
    check("pair at upper saturation", pair_sum, 30);
    sample(thermometer(0), 1'b0);
    sample(thermometer(0), 1'b1);
    check("pair at lower saturation", pair_sum, -30);

    // first word held while capture is low
    sample(thermometer(9), 1'b0);
    sample(thermometer(2), 1'b1);
    check("pair +3 then -11", pair_sum, 3 - 11);
    sample(thermometer(4), 1'b0);
    check("first word held", pair_sum, 3 - 7);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
