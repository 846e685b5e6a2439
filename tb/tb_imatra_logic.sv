// =============================================================================
// tb_imatra_logic.sv      Write port, hold, gear and update timing of the top
// =============================================================================

`timescale 1ps/1ps

module tb_imatra_logic;

  localparam int unsigned RefHalfPeriod = 2083;
  localparam int unsigned Updates       = 12;
  localparam int          ResetCount    = 0;
  localparam int          ResetKpGear   = 2;
  localparam int          ResetKiGear   = 2;
  localparam int          ResetKpLock   = 107;
  localparam int          ResetKiLock   = 31;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        word_clk;
  logic [14:0] therm = 15'h03ff;
  logic  [2:0] config_address = '0;
  logic [10:0] config_data = '0;
  logic [31:0] din;
  logic [20:0] dout;

  logic              acquire;
  logic              word_valid;
  logic signed [4:0] word;
  logic        [7:0] fine;
  logic        [5:0] coarse;

  `include "tb_check.svh"

  assign din                                       = {config_address, config_data, therm, word_clk, rst_n, ref_clk};
  assign {acquire, word_valid, word, fine, coarse} = dout;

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

  task automatic write(input logic [2:0] address, input int data);
    @(negedge ref_clk);
    config_address = address;
    config_data    = 11'(data);
  endtask

  task automatic restart();
    @(negedge ref_clk);
    rst_n          = 1'b0;
    config_address = '0;
    config_data    = '0;
    repeat (3) @(posedge ref_clk);
    clear_monitor();
    @(negedge ref_clk);
    rst_n = 1'b1;
    @(posedge ref_clk);
    @(posedge ref_clk);
  endtask

  // ---------------------------------------------------------------------------
  // Edge monitor
  // ---------------------------------------------------------------------------

  // Edges are counted from reset release. Each edge looks at the cycle that
  // it closes, so an update edge sees the strobe and the gear of its update.
  int edges;
  int first_update_edge;
  int gear_rise_edge;
  int gear_fall_edge;
  int gear_cycles;
  int gear_unknown;
  int update_count;
  int gear_of_update [Updates];

  task automatic clear_monitor();
    edges             = 0;
    first_update_edge = -1;
    gear_rise_edge    = -1;
    gear_fall_edge    = -1;
    gear_cycles       = 0;
    gear_unknown      = 0;
    update_count      = 0;
    foreach (gear_of_update[k]) gear_of_update[k] = -1;
  endtask

  always @(posedge ref_clk) begin
    if (rst_n) begin
      edges = edges + 1;
      if ($isunknown(acquire)) gear_unknown = gear_unknown + 1;
      if (acquire) gear_cycles = gear_cycles + 1;
      if (acquire && gear_rise_edge < 0) gear_rise_edge = edges - 1;
      if (!acquire && gear_rise_edge >= 0 && gear_fall_edge < 0) gear_fall_edge = edges - 1;
      if (word_valid) begin
        if (first_update_edge < 0) first_update_edge = edges;
        if (update_count < Updates) gear_of_update[update_count] = int'(acquire);
        update_count = update_count + 1;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // One start from reset
  // ---------------------------------------------------------------------------

  // Step answers for pairs of +5 from code 128, one row a start. The tracking
  // gear takes 0.5 and 1/64 from the integrator that the acquisition gear
  // left. Rows 1 and 2 are geared at 1.5 and 9/64. Row 3 is geared at 1.5
  // and 1/64, so update k gives floor(128 - 15 - 10 k/64 + 0.5) in the gear
  // and floor(128 - 5 - 10 k/64 + 0.5) after it.
  int expected_fine [4][Updates] = '{
    '{123, 123, 123, 122, 122, 122, 122, 122, 122, 121, 121, 121},
    '{112, 110, 109, 107, 106, 116, 116, 116, 115, 115, 115, 115},
    '{112, 110, 109, 107, 106, 105, 103, 102, 112, 111, 111, 111},
    '{113, 113, 113, 112, 112, 112, 112, 112, 122, 121, 121, 121}
  };

  // Releases reset, writes kp 0.5, ki 1/64, preset fine 128 and preset coarse
  // 20, and the acquire register unless its word is negative, then follows
  // twelve updates on pairs of +5.
  task automatic start(input string name, input int row, input int acquire_word,
                       input int expected_first_edge);
    int gear_length;

    // two synchroniser edges, then writes that each restart the hold
    restart();
    #1;
    check({name, ": acquire_updates at reset"}, dut.u_config_regs.acquire_updates_o,
          ResetCount);
    check({name, ": kp gear select at reset"}, dut.u_config_regs.kp_gear_o, ResetKpGear);
    check({name, ": ki gear select at reset"}, dut.u_config_regs.ki_gear_o, ResetKiGear);
    check({name, ": kp_lock at reset"}, dut.u_config_regs.kp_lock_o, ResetKpLock);
    check({name, ": ki_lock at reset"}, dut.u_config_regs.ki_lock_o, ResetKiLock);
    write(3'd1, 256);
    write(3'd2, 512);
    write(3'd3, 128);
    write(3'd4, 20);
    if (acquire_word >= 0) write(3'd5, acquire_word);
    write(3'd0, 0);
    @(posedge ref_clk);
    #1;
    if (acquire_word >= 0) begin
      check({name, ": acquire_updates written"}, dut.u_config_regs.acquire_updates_o,
            acquire_word % 128);
      check({name, ": kp gear select written"}, dut.u_config_regs.kp_gear_o,
            (acquire_word / 128) % 4);
      check({name, ": ki gear select written"}, dut.u_config_regs.ki_gear_o,
            (acquire_word / 512) % 4);
    end
    check({name, ": coarse preset during the hold"}, coarse, 20);
    check({name, ": fine preset during the hold"}, fine, 128);
    check({name, ": word of ten ones"}, word, 5);
    check({name, ": gear low in the hold"}, acquire, 0);

    for (int k = 0; k < Updates; k++) begin
      @(posedge word_valid);
      check($sformatf("%s: fine before update %0d", name, k + 1), fine,
            k == 0 ? 128 : expected_fine[row][k - 1]);
      @(posedge ref_clk);
      #1;
      check($sformatf("%s: fine after update %0d", name, k + 1), fine, expected_fine[row][k]);
      check($sformatf("%s: strobe low after update %0d", name, k + 1), word_valid, 0);
    end
    check({name, ": edge of the first update"}, first_update_edge, expected_first_edge);
    check({name, ": coarse held in tracking"}, coarse, 20);

    // gear schedule
    gear_length = acquire_word < 0 ? ResetCount : acquire_word % 128;
    for (int k = 0; k < Updates; k++) begin
      check($sformatf("%s: gear of update %0d", name, k + 1), gear_of_update[k],
            k < gear_length ? 1 : 0);
    end
    check({name, ": REF cycles in the acquisition gear"}, gear_cycles, 2 * gear_length);
    check({name, ": gear never unknown"}, gear_unknown, 0);
    if (gear_length > 0) begin
      check({name, ": gear rises as tracking starts"}, gear_rise_edge, expected_first_edge - 2);
      check({name, ": gear falls at its last update"}, gear_fall_edge,
            expected_first_edge + 2 * (gear_length - 1));
    end else begin
      check({name, ": gear never rises"}, gear_rise_edge, -1);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    repeat (3) @(posedge ref_clk);

    // four writes, acquire_updates at its reset value
    start("reset count", 0, -1, 12);

    // A fifth write moves tracking one edge later. The acquire word holds
    // the count in bits 6:0, kp_gear in 8:7 and ki_gear in 10:9.
    start("five updates", 1, 2 * 512 + 2 * 128 + 5, 13);
    start("eight updates", 2, 2 * 512 + 2 * 128 + 8, 13);
    start("eight updates at 3 kp and ki", 3, 0 * 512 + 2 * 128 + 8, 13);

    // A write in tracking is taken at once. Lowering the count below the
    // updates already made ends the gear at the next update.
    @(negedge ref_clk);
    rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    clear_monitor();
    @(negedge ref_clk);
    rst_n = 1'b1;
    @(posedge ref_clk);
    @(posedge ref_clk);
    write(3'd5, 2 * 512 + 2 * 128 + 6);
    write(3'd0, 0);
    repeat (2) @(posedge word_valid);
    @(posedge ref_clk);
    write(3'd5, 2 * 512 + 2 * 128 + 1);
    write(3'd0, 0);
    repeat (20) @(posedge ref_clk);
    check("lowered count: gear of update 2", gear_of_update[1], 1);
    check("lowered count: gear of update 3", gear_of_update[2], 1);
    check("lowered count: gear of update 4", gear_of_update[3], 0);
    check("lowered count: REF cycles in the acquisition gear", gear_cycles, 6);

    // A coarse write in tracking reaches the bank at the next update and
    // leaves the fine codes of the reset-count start unchanged.
    restart();
    write(3'd1, 256);
    write(3'd2, 512);
    write(3'd3, 128);
    write(3'd4, 20);
    write(3'd0, 0);
    for (int k = 0; k < 6; k++) begin
      @(posedge word_valid);
      if (k == 3) begin
        check("coarse before the write", coarse, 20);
        @(posedge ref_clk);
        write(3'd4, 19);
        write(3'd0, 0);
        check("coarse held until the next update", coarse, 20);
        check("update strobe high before the next update", word_valid, 1);
      end
      @(posedge ref_clk);
      #1;
      check($sformatf("coarse write: fine after update %0d", k + 1), fine,
            expected_fine[0][k + (k >= 3 ? 1 : 0)]);
      check($sformatf("coarse write: coarse after update %0d", k + 1), coarse, k < 3 ? 20 : 19);
    end

    // Lock gear after 64 words of +1 and -1 in turn, then words of +1. The
    // tracking gear holds code 128 on pair sums of 0 at kp 0.5 and ki 0, and
    // the lock gear carries a quarter code from kp_lock 64 on pairs of +1.
    begin
      static int lock_fine [8] = '{127, 128, 128, 128, 127, 128, 128, 128};

      restart();
      therm     = 15'h00ff;
      alternate = 1'b1;
      write(3'd1, 256);
      write(3'd2, 0);
      write(3'd3, 128);
      write(3'd4, 20);
      write(3'd6, 64);
      write(3'd7, 0);
      write(3'd0, 0);
      @(posedge ref_clk);
      #1;
      check("kp_lock written", dut.u_config_regs.kp_lock_o, 64);
      check("ki_lock written", dut.u_config_regs.ki_lock_o, 0);
      for (int k = 1; k <= 40; k++) begin
        @(posedge word_valid);
        @(posedge ref_clk);
        #1;
        if (k >= 31 && k <= 32) begin
          check($sformatf("lock after update %0d", k), dut.lock, k == 32);
        end
        if (k == 32) begin
          alternate = 1'b0;
          therm     = 15'h00ff;
        end
        check($sformatf("lock gear: fine after update %0d", k), fine,
              k <= 32 ? 128 : lock_fine[k - 33]);
      end
      check("no lol in the lock gear", dut.lol, 0);
      therm = 15'h03ff;
    end

    // loss of lock on the fine code at its rail
    restart();
    therm = 15'h00ff;
    write(3'd1, 256);
    write(3'd2, 0);
    write(3'd3, 1);
    write(3'd0, 0);
    @(posedge word_valid);
    @(posedge ref_clk);
    #1;
    check("fine at the rail after the first update", fine, 0);
    check("no lol on the update edge", dut.lol, 0);
    @(posedge ref_clk);
    #1;
    check("lol one cycle after the update", dut.lol, 1);
    therm = 15'h03ff;

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
