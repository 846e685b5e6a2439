// =============================================================================
// tdc_decode.sv      Thermometer to mid-rise word and pair sum
// =============================================================================

`timescale 1ps/1ps

module tdc_decode (
  input  logic              clk_i,
  input  logic              word_clk_i,
  input  logic              rst_ni,
  input  logic       [14:0] therm_i,
  input  logic              capture_first_i,
  output logic signed [4:0] word_o,
  output logic              saturated_high_o,
  output logic              saturated_low_o,
  output logic signed [5:0] pair_sum_o
);

  logic        [14:0] therm_q;
  logic        [14:0] therm_corrected;
  logic        [16:0] therm_padded;
  logic         [3:0] ones;
  logic signed  [5:0] word_wide;
  logic signed  [4:0] first_word_d, first_word_q;

  // ---------------------------------------------------------------------------
  // Second rank and pair register
  // ---------------------------------------------------------------------------

  // The TDC's word clock is REF after the entry cell and eight slow cells,
  // 1.3 to 1.4 ns late. It takes the held word of the previous conversion
  // with about 2 ns left to arbiter 14 and ahead of the next conversion's
  // first decision. The REF-clocked pair register then reads it at the next
  // REF rise, as it read the held word before.
  always_ff @(posedge word_clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      therm_q <= '0;
    end else begin
      therm_q <= therm_i;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      first_word_q <= '0;
    end else begin
      first_word_q <= first_word_d;
    end
  end

  // ---------------------------------------------------------------------------
  // Bubble correction
  // ---------------------------------------------------------------------------

  // Three-input majority against the neighbours removes any single bubble.
  // Below tap 0 the line reads as ones and above tap 14 as zeros.
  assign therm_padded = {1'b0, therm_q, 1'b1};

  always_comb begin
    for (int k = 0; k < 15; k++) begin
      therm_corrected[k] = (therm_padded[k]     & therm_padded[k + 1]) |
                           (therm_padded[k + 1] & therm_padded[k + 2]) |
                           (therm_padded[k]     & therm_padded[k + 2]);
    end
  end

  // ---------------------------------------------------------------------------
  // Ones count to odd word
  // ---------------------------------------------------------------------------

  always_comb begin
    ones = '0;
    for (int k = 0; k < 15; k++) begin
      ones = ones + 4'(therm_corrected[k]);
    end
  end

  assign word_wide        = $signed({1'b0, ones, 1'b0}) - 6'sd15;
  assign word_o           = word_wide[4:0];
  assign saturated_high_o = (ones == 4'd15);
  assign saturated_low_o  = (ones == 4'd0);

  // ---------------------------------------------------------------------------
  // Pair sum
  // ---------------------------------------------------------------------------

  assign first_word_d = capture_first_i ? word_o : first_word_q;
  assign pair_sum_o   = 6'(first_word_q) + 6'(word_o);

endmodule
