// =============================================================================
// tb_imatra_logic.sv      Write port, hold and update timing of the top
// =============================================================================

`timescale 1ps/1ps

module tb_imatra_logic;

  localparam int unsigned RefHalfPeriod = 2083;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [14:0] therm = 15'h03ff;
  logic  [2:0] config_address = '0;
  logic [11:0] config_data = '0;
  logic [31:0] din;
  logic [19:0] dout;

  logic              word_valid;
  logic signed [4:0] word;
  logic        [7:0] fine;
  logic        [5:0] coarse;

  int passed = 0;
  int failed = 0;
  int edges = 0;
  int first_update_edge = -1;

  assign din                              = {config_address, config_data, therm, rst_n, ref_clk};
  assign {word_valid, word, fine, coarse} = dout;

  imatra_logic dut (
    .din  (din),
    .dout (dout)
  );

  always #RefHalfPeriod ref_clk = !ref_clk;

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  task automatic check(input string what, input int got, input int expected);
    if (got === expected) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: got %0d, expected %0d", what, got, expected);
    end
  endtask

  task automatic write(input logic [2:0] address, input int data);
    @(negedge ref_clk);
    config_address = address;
    config_data    = 12'(data);
  endtask

  // Edges are counted from reset release; the strobe marks the cycle before
  // each update.
  always @(posedge ref_clk) begin
    if (rst_n) begin
      edges <= edges + 1;
      if (word_valid && first_update_edge < 0) first_update_edge <= edges + 1;
    end
  end

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  // step answer of kp 0.5 and ki 1/64 for pairs of +5 from code 128
  int expected_fine [12] = '{123, 123, 123, 122, 122, 122, 122, 122, 122, 121, 121, 121};

  initial begin
    repeat (3) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;

    // two synchroniser edges, then four writes that each restart the hold
    @(posedge ref_clk);
    @(posedge ref_clk);
    write(3'd1, 256);
    write(3'd2, 512);
    write(3'd3, 128);
    write(3'd4, 20);
    write(3'd0, 0);
    @(posedge ref_clk);
    #1;
    check("coarse preset during the hold", coarse, 20);
    check("fine preset during the hold", fine, 128);
    check("word of ten ones", word, 5);

    // each update of the known step answer
    for (int k = 0; k < 12; k++) begin
      @(posedge word_valid);
      check($sformatf("fine before update %0d", k + 1), fine, k == 0 ? 128 : expected_fine[k - 1]);
      @(posedge ref_clk);
      #1;
      check($sformatf("fine after update %0d", k + 1), fine, expected_fine[k]);
      check($sformatf("strobe low after update %0d", k + 1), word_valid, 0);
    end
    check("edge of the first update", first_update_edge, 12);
    check("coarse held in tracking", coarse, 20);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
