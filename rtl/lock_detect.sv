// =============================================================================
// lock_detect.sv      Lock and loss-of-lock flags from the words
// =============================================================================

`timescale 1ps/1ps

module lock_detect #(
  parameter int unsigned LockWords      = 64,
  parameter int unsigned LockSumMax     = 16,
  parameter int unsigned WindowWords    = 16,
  parameter int unsigned SaturatedWords = 8
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              load_i,
  input  logic              mask_i,
  input  logic              enable_i,
  input  logic signed [4:0] word_i,
  input  logic              update_i,
  input  logic        [7:0] fine_i,
  output logic              lock_o,
  output logic              lol_o
);

  localparam int unsigned CountWidth     = $clog2(LockWords + 1);
  localparam int unsigned SaturatedWidth = $clog2(WindowWords + 1);
  localparam int unsigned SumWidth       = $clog2(LockWords + 1) + 1;

  localparam logic signed [SumWidth-1:0] SumMax = SumWidth'(LockSumMax);

  logic [CountWidth-1:0]        count_d, count_q;
  logic signed [SumWidth-1:0]   sum_d, sum_q;
  logic [WindowWords-1:0]       window_d, window_q;
  logic                         rail_check_d, rail_check_q;
  logic                         lock_d, lock_q;
  logic                         lol_d, lol_q;

  logic                         unit_word;
  logic                         saturated;
  logic [WindowWords-1:0]       window_next;
  logic [SaturatedWidth-1:0]    saturated_count;
  logic                         fine_at_rail;
  logic                         loss;
  logic signed [SumWidth-1:0]   sum_next;
  logic                         balanced;

  // ---------------------------------------------------------------------------
  // Word classes
  // ---------------------------------------------------------------------------

  assign unit_word = (word_i == 5'sd1) || (word_i == -5'sd1);
  assign saturated = (word_i == 5'sd15) || (word_i == -5'sd15);

  assign window_next = {window_q[WindowWords-2:0], saturated};

  assign sum_next = sum_q + {{(SumWidth-1){word_i[4]}}, 1'b1};
  assign balanced = (sum_next <= SumMax) && (sum_next >= -SumMax);

  always_comb begin
    saturated_count = '0;
    for (int k = 0; k < WindowWords; k++) begin
      saturated_count = saturated_count + SaturatedWidth'(window_next[k]);
    end
  end

  // ---------------------------------------------------------------------------
  // Loss of lock
  // ---------------------------------------------------------------------------

  // The code register takes an update at the update edge, so its rail is
  // checked one REF cycle later, together with the next word.
  assign fine_at_rail = rail_check_q && ((fine_i == 8'd0) || (fine_i == 8'd255));

  assign loss = !mask_i &&
                (fine_at_rail || (enable_i && saturated_count >= SaturatedWidth'(SaturatedWords)));

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------

  // Once set, lock ignores the count and the sum, so a single larger word
  // leaves it set. A loss drops the word of its own cycle along with the
  // count, sum and window. A 64th unit word that leaves the sum beyond
  // LockSumMax starts a new block instead of setting lock, because a loop
  // that still drifts gives unit words of one sign.
  always_comb begin
    count_d      = count_q;
    sum_d        = sum_q;
    window_d     = window_q;
    rail_check_d = update_i;
    lock_d       = lock_q;
    lol_d        = lol_q;

    if (load_i) begin
      count_d      = '0;
      sum_d        = '0;
      window_d     = '0;
      rail_check_d = 1'b0;
      lock_d       = 1'b0;
      lol_d        = 1'b0;
    end else if (mask_i) begin
      count_d      = '0;
      sum_d        = '0;
      window_d     = '0;
      rail_check_d = 1'b0;
    end else if (loss) begin
      count_d  = '0;
      sum_d    = '0;
      window_d = '0;
      lock_d   = 1'b0;
      lol_d    = 1'b1;
    end else if (enable_i) begin
      window_d = window_next;
      if (!lock_q) begin
        if (!unit_word) begin
          count_d = '0;
          sum_d   = '0;
        end else if (count_q != CountWidth'(LockWords - 1)) begin
          count_d = count_q + 1'b1;
          sum_d   = sum_next;
        end else if (balanced) begin
          count_d = count_q + 1'b1;
          sum_d   = sum_next;
          lock_d  = 1'b1;
        end else begin
          count_d = '0;
          sum_d   = '0;
        end
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q      <= '0;
      sum_q        <= '0;
      window_q     <= '0;
      rail_check_q <= 1'b0;
      lock_q       <= 1'b0;
      lol_q        <= 1'b0;
    end else begin
      count_q      <= count_d;
      sum_q        <= sum_d;
      window_q     <= window_d;
      rail_check_q <= rail_check_d;
      lock_q       <= lock_d;
      lol_q        <= lol_d;
    end
  end

  assign lock_o = lock_q;
  assign lol_o  = lol_q;

endmodule
