// =============================================================================
// tb_model_latency.sv      Logic driven by the model's TDC words
// =============================================================================

`timescale 1ps/1ps

module tb_model_latency;

  localparam int unsigned Period         = 4167;
  localparam int unsigned MaxConversions = 256;

  logic [31:0] din = '0;
  logic [20:0] dout;
  logic [14:0] therm_words [MaxConversions];
  string       words_path;
  int          conversions = 64;
  int          edge_count = 0;

  imatra_logic u_logic (
    .din  (din),
    .dout (dout)
  );

  // REF, with the word clock 1.35 ns after each rise
  initial begin
    forever begin
      din[0] = 1'b1;
      #(Period / 2) din[0] = 1'b0;
      #(Period - Period / 2);
    end
  end

  always @(posedge din[0]) begin
    edge_count <= edge_count + 1;
  end

  always @(posedge din[0]) begin
    #1350 din[2] = 1'b1;
    #1000 din[2] = 1'b0;
  end

  // Conversion n is held from 3 ns after edge n, before edge n + 1.
  int conversion = 0;

  always @(posedge din[0]) begin
    conversion = edge_count < conversions ? edge_count : conversions - 1;
    #3000 din[17:3] = therm_words[conversion];
  end

  // Reset release and register writes as the loop bench's sequence
  task automatic write_register(input logic [2:0] address, input logic [10:0] data);
    din[31:29] = address;
    din[28:18] = data;
  endtask

  initial begin
    if (!$value$plusargs("words=%s", words_path)) begin
      $fatal(1, "no +words= file");
    end
    void'($value$plusargs("conversions=%d", conversions));
    if (conversions < 1 || conversions > MaxConversions) begin
      $fatal(1, "conversions %0d outside 1 to %0d", conversions, MaxConversions);
    end
    $readmemh(words_path, therm_words, 0, conversions - 1);
    #(Period / 2) din[1] = 1'b1;
    #((conversions + 2) * Period - Period / 2);
    $finish;
  end

  // A coarse write in tracking, taken at edge coarse_edge, steps the code.
  int coarse_edge = 0;
  int coarse_code = 0;

  initial begin
    void'($value$plusargs("coarse_edge=%d", coarse_edge));
    void'($value$plusargs("coarse_code=%d", coarse_code));
    #(3 * Period - Period / 2) write_register(3'd4, 11'd27);
    #(Period) write_register(3'd3, 11'd126);
    #(Period) write_register(3'd1, 11'd428);
    #(Period) write_register(3'd2, 11'd498);
    #(Period) write_register(3'd5, 11'd264);
    #(Period) write_register(3'd0, 11'd0);
    if (coarse_edge > 8) begin
      #((coarse_edge - 8) * Period) write_register(3'd4, 11'(coarse_code));
      #(Period) write_register(3'd0, 11'd0);
    end
  end

  // A fine write in tracking, taken at edge fine_edge, steps the fine code.
  int fine_edge = 0;
  int fine_code = 0;

  initial begin
    void'($value$plusargs("fine_edge=%d", fine_edge));
    void'($value$plusargs("fine_code=%d", fine_code));
    if (fine_edge > 8) begin
      #(fine_edge * Period - Period / 2) write_register(3'd3, 11'(fine_code));
      #(Period) write_register(3'd0, 11'd0);
    end
  end

  always @(posedge din[0]) begin
    #300 $display("edge %0d fine %0d coarse %0d acquire %0d", edge_count - 1, dout[13:6], dout[5:0], dout[20]);
  end

endmodule
