// =============================================================================
// tb_pi_filter.sv      Self-checking bench of decoder and PI filter
// =============================================================================

`timescale 1ps/1ps

module tb_pi_filter;

  localparam int unsigned RefHalfPeriod = 2083;

  logic              clk = 1'b0;
  logic              word_clk;
  logic              rst_n = 1'b0;
  logic       [14:0] therm = '0;
  logic              capture_first = 1'b0;
  logic              load = 1'b0;
  logic              update = 1'b0;
  logic              coarse_write = 1'b0;
  logic              fine_write = 1'b0;
  logic              acquire = 1'b1;
  logic              gear = 1'b0;
  logic              lock = 1'b1;
  logic              lock_setting = 1'b0;
  logic        [1:0] kp_gear = 2'd3;
  logic        [1:0] ki_gear = 2'd3;
  logic              direct = 1'b0;
  logic signed [5:0] direct_sum = '0;
  logic        [9:0] kp = '0;
  logic        [9:0] ki = '0;
  logic        [9:0] kp_lock = 10'd1023;
  logic        [9:0] ki_lock = 10'd1023;
  logic        [7:0] preset_fine = '0;
  logic        [5:0] preset_coarse = '0;
  logic signed [4:0] word;
  logic signed [5:0] pair_sum;
  logic signed [5:0] filter_sum;
  logic        [7:0] fine;
  logic        [5:0] coarse;

  `include "tb_check.svh"

  tdc_decode u_tdc_decode (
    .clk_i            (clk),
    .word_clk_i       (word_clk),
    .rst_ni           (rst_n),
    .therm_i          (therm),
    .capture_first_i  (capture_first),
    .word_o           (word),
    .saturated_high_o (),
    .saturated_low_o  (),
    .pair_sum_o       (pair_sum)
  );

  pi_filter u_pi_filter (
    .clk_i           (clk),
    .rst_ni          (rst_n),
    .load_i          (load),
    .update_i        (update),
    .coarse_write_i  (coarse_write),
    .fine_write_i    (fine_write),
    .acquire_i       (acquire),
    .lock_i          (lock),
    .kp_gear_i       (kp_gear),
    .ki_gear_i       (ki_gear),
    .pair_sum_i      (filter_sum),
    .kp_i            (kp),
    .ki_i            (ki),
    .kp_lock_i       (kp_lock),
    .ki_lock_i       (ki_lock),
    .preset_fine_i   (preset_fine),
    .preset_coarse_i (preset_coarse),
    .fine_o          (fine),
    .coarse_o        (coarse)
  );

  // The decoder reaches pair sums of -30 to +30 only, so the limits of the
  // 6-bit sum go straight into the filter.
  assign filter_sum = direct ? direct_sum : pair_sum;

  always #RefHalfPeriod clk = !clk;
  assign #1300 word_clk = clk;

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  function automatic logic [14:0] thermometer_of(input int word_value);
    return 15'((32'd1 << ((word_value + 15) / 2)) - 1);
  endfunction

  // The gear and lock inputs hold their settings only while the update is
  // enabled and the opposite values otherwise, so a filter that took them at
  // any other edge fails.
  task automatic cycle(input logic [14:0] pattern, input logic capture, input logic enable);
    @(negedge clk);
    therm         = pattern;
    capture_first = capture;
    update        = 1'b0;
    acquire       = !gear;
    lock          = !lock_setting;
    load          = 1'b0;
    @(posedge clk);
    #1;
    capture_first = 1'b0;
    update        = enable;
    acquire       = enable ? gear : !gear;
    lock          = enable ? lock_setting : !lock_setting;
  endtask

  // The two words enter as the decoder sees them, one REF cycle apart, and
  // the filter updates on the edge after the second.
  task automatic run_pair(input int first, input int second);
    cycle(thermometer_of(first), 1'b0, 1'b0);
    cycle(thermometer_of(second), 1'b1, 1'b1);
    @(posedge clk);
    #1;
    update  = 1'b0;
    acquire = !gear;
    lock    = !lock_setting;
  endtask

  task automatic run_sum(input int value);
    @(negedge clk);
    direct     = 1'b1;
    direct_sum = 6'(value);
    update     = 1'b0;
    acquire    = !gear;
    lock       = !lock_setting;
    load       = 1'b0;
    @(posedge clk);
    #1;
    update  = 1'b1;
    acquire = gear;
    lock    = lock_setting;
    @(posedge clk);
    #1;
    update  = 1'b0;
    acquire = !gear;
    lock    = !lock_setting;
    direct  = 1'b0;
  endtask

  // The preset input changes just after the write's edge, as the register
  // that drives it does. With on_update the write shares its edge with the
  // update of the pair that run_pair has just captured.
  task automatic write_coarse(input int code, input logic on_update);
    if (!on_update) @(negedge clk);
    coarse_write = 1'b1;
    @(posedge clk);
    #1;
    coarse_write  = 1'b0;
    preset_coarse = 6'(code);
    if (on_update) begin
      update  = 1'b0;
      acquire = !gear;
      lock    = !lock_setting;
    end
  endtask

  task automatic write_fine(input int code, input logic on_update);
    if (!on_update) @(negedge clk);
    fine_write = 1'b1;
    @(posedge clk);
    #1;
    fine_write  = 1'b0;
    preset_fine = 8'(code);
    if (on_update) begin
      update  = 1'b0;
      acquire = !gear;
      lock    = !lock_setting;
    end
  endtask

  task automatic capture_pair(input int first, input int second);
    cycle(thermometer_of(first), 1'b0, 1'b0);
    cycle(thermometer_of(second), 1'b1, 1'b1);
  endtask

  task automatic load_preset(input int fine_code, input int coarse_code, input int kp_value,
                             input int ki_value);
    @(negedge clk);
    kp            = 10'(kp_value);
    ki            = 10'(ki_value);
    preset_fine   = 8'(fine_code);
    preset_coarse = 6'(coarse_code);
    load          = 1'b1;
    @(posedge clk);
    #1;
    load = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    int    file;
    int    count;
    int    first, second, expected;
    int    fine_code, coarse_code, kp_value, ki_value;
    int    gear_value, kp_gear_value, ki_gear_value;
    int    lock_value, kp_lock_value, ki_lock_value;
    int    sum_value;
    string line;
    string kind;

    repeat (2) @(posedge clk);
    #1;
    check("fine code in reset", fine, 128);
    check("coarse code in reset", coarse, 32);
    rst_n = 1'b1;

    file = $fopen("tests/cases/pi_filter_steps.txt", "r");
    if (file == 0) begin
      failed++;
      $display("FAIL cannot open tests/cases/pi_filter_steps.txt");
    end else begin
      count = 0;
      while (!$feof(file)) begin
        if ($fgets(line, file) == 0) break;
        if (line.len() < 2 || line[0] == "#") continue;
        void'($sscanf(line, "%s", kind));
        if (kind == "load" &&
            $sscanf(line, "%s %d %d %d %d", kind, fine_code, coarse_code, kp_value,
                    ki_value) == 5) begin
          load_preset(fine_code, coarse_code, kp_value, ki_value);
          check($sformatf("line %0d fine after load", count), fine, fine_code);
          check($sformatf("line %0d coarse after load", count), coarse, coarse_code);
        end else if (kind == "gear" &&
                     $sscanf(line, "%s %d %d %d", kind, gear_value, kp_gear_value,
                             ki_gear_value) == 4 &&
                     gear_value >= 0 && gear_value <= 1 && kp_gear_value >= 0 &&
                     kp_gear_value <= 3 && ki_gear_value >= 0 && ki_gear_value <= 3) begin
          gear    = gear_value[0];
          kp_gear = kp_gear_value[1:0];
          ki_gear = ki_gear_value[1:0];
        end else if (kind == "lock" &&
                     $sscanf(line, "%s %d %d %d", kind, lock_value, kp_lock_value,
                             ki_lock_value) == 4 &&
                     lock_value >= 0 && lock_value <= 1 && kp_lock_value >= 0 &&
                     kp_lock_value <= 1023 && ki_lock_value >= 0 && ki_lock_value <= 1023) begin
          lock_setting = lock_value[0];
          kp_lock      = 10'(kp_lock_value);
          ki_lock      = 10'(ki_lock_value);
        end else if (kind == "pair" &&
                     $sscanf(line, "%s %d %d %d", kind, first, second, expected) == 4) begin
          run_pair(first, second);
          check($sformatf("line %0d pair sum %0d%+0d", count, first, second), pair_sum,
                first + second);
          check($sformatf("line %0d fine after %0d%+0d in gear %0d %0d %0d, lock %0d", count,
                          first, second, gear, kp_gear, ki_gear, lock_setting), fine, expected);
          check($sformatf("line %0d coarse held", count), coarse, coarse_code);
        end else if (kind == "sum" &&
                     $sscanf(line, "%s %d %d", kind, sum_value, expected) == 3 &&
                     sum_value >= -32 && sum_value <= 31) begin
          run_sum(sum_value);
          check($sformatf("line %0d fine after sum %0d in gear %0d %0d %0d, lock %0d", count,
                          sum_value, gear, kp_gear, ki_gear, lock_setting), fine, expected);
          check($sformatf("line %0d coarse held", count), coarse, coarse_code);
        end else begin
          failed++;
          $display("FAIL garbled case line: %s", line);
        end
        count++;
      end
      $fclose(file);
      if (count < 100) begin
        failed++;
        $display("FAIL only %0d case lines read", count);
      end
    end

    // coarse write in tracking
    // The same pairs run from one preset with and without coarse writes, and
    // only the coarse code may differ: it moves at the first update after the
    // write and never between updates.
    begin
      static int pairs [6][2] = '{'{-9, -11}, '{-7, -7}, '{5, 3}, '{-3, -1}, '{1, 1}, '{-1, 1}};
      int fine_plain [6];
      int integrator_plain [6];
      static int coarse_expected [6] = '{20, 19, 19, 19, 19, 21};

      gear = 1'b1;
      kp_gear = 2'd3;
      ki_gear = 2'd3;
      load_preset(120, 20, 430, 500);
      foreach (pairs[k]) begin
        run_pair(pairs[k][0], pairs[k][1]);
        fine_plain[k]       = fine;
        integrator_plain[k] = u_pi_filter.integrator_q;
        check($sformatf("no coarse write: coarse after pair %0d", k), coarse, 20);
      end

      load_preset(120, 20, 430, 500);
      for (int k = 0; k < 6; k++) begin
        if (k == 1) begin
          write_coarse(19, 1'b0);
          check("coarse held from the write to the next update", coarse, 20);
          check("fine held from the write to the next update", fine, fine_plain[0]);
        end
        if (k == 4) begin
          capture_pair(pairs[k][0], pairs[k][1]);
          write_coarse(21, 1'b1);
          check("coarse held on the update that shares the write's edge", coarse, 19);
        end else begin
          run_pair(pairs[k][0], pairs[k][1]);
        end
        check($sformatf("coarse write: coarse after pair %0d", k), coarse, coarse_expected[k]);
        check($sformatf("coarse write: fine after pair %0d", k), fine, fine_plain[k]);
        check($sformatf("coarse write: integrator after pair %0d", k),
              u_pi_filter.integrator_q, integrator_plain[k]);
      end
      run_pair(1, 1);
      check("coarse written on an update edge moves at the next update", coarse, 21);

      // A write during the load is taken by the load and leaves nothing pending.
      @(negedge clk);
      load         = 1'b1;
      coarse_write = 1'b1;
      @(posedge clk);
      #1;
      coarse_write  = 1'b0;
      preset_coarse = 6'd25;
      @(posedge clk);
      #1;
      load = 1'b0;
      check("coarse written during the load", coarse, 25);
      preset_coarse = 6'd30;
      run_pair(1, -1);
      run_pair(1, -1);
      check("no pending coarse write after the load", coarse, 25);
      preset_coarse = 6'd0;
      gear = 1'b0;
    end

    // fine write in tracking
    // The same pairs run from one preset with and without fine writes. From
    // the update after a write of d, both codes stand d above the plain run's
    // and the integrator d << 15; before it neither moves.
    begin
      static int pairs [6][2] = '{'{-9, -11}, '{-7, -7}, '{5, 3}, '{-3, -1}, '{1, 1}, '{-1, 1}};
      int fine_plain [6];
      int integrator_plain [6];

      gear = 1'b1;
      kp_gear = 2'd3;
      ki_gear = 2'd3;
      load_preset(120, 20, 430, 500);
      foreach (pairs[k]) begin
        run_pair(pairs[k][0], pairs[k][1]);
        fine_plain[k]       = fine;
        integrator_plain[k] = u_pi_filter.integrator_q;
      end

      load_preset(120, 20, 430, 500);
      for (int k = 0; k < 6; k++) begin
        if (k == 1) begin
          write_fine(15, 1'b0);
          check("fine held from the write to the next update", fine, fine_plain[0]);
          check("integrator held from the write to the next update", u_pi_filter.integrator_q,
                integrator_plain[0]);
        end
        if (k == 4) begin
          // -20 as the register's 8 bits
          capture_pair(pairs[k][0], pairs[k][1]);
          write_fine(236, 1'b1);
          check("fine moved by the first write only on the update that shares the second's edge",
                fine, fine_plain[k] + 15);
        end else begin
          run_pair(pairs[k][0], pairs[k][1]);
        end
        if (k >= 1 && k <= 4) begin
          check($sformatf("fine write: fine after pair %0d", k), fine, fine_plain[k] + 15);
          check($sformatf("fine write: integrator after pair %0d", k), u_pi_filter.integrator_q,
                integrator_plain[k] + (15 << 15));
        end
        if (k == 5) begin
          check("fine written on an update edge moves at the next update", fine, fine_plain[k] - 5);
          check("integrator after both writes", u_pi_filter.integrator_q,
                integrator_plain[k] - (5 << 15));
        end
        check($sformatf("fine write: coarse after pair %0d", k), coarse, 20);
      end
      run_pair(1, -1);
      check("no second move", fine, fine_plain[5] - 5);

      // An offset past the top of the bank stops the integrator at code 255.
      write_fine(127, 1'b0);
      run_pair(1, -1);
      write_fine(127, 1'b0);
      run_pair(1, -1);
      check("fine at the top after two writes of 127", fine, 255);
      check("integrator clamped at the top", u_pi_filter.integrator_q, 255 << 15);

      // A write during the load is taken by the load and leaves nothing pending.
      @(negedge clk);
      load       = 1'b1;
      fine_write = 1'b1;
      @(posedge clk);
      #1;
      fine_write  = 1'b0;
      preset_fine = 8'd25;
      @(posedge clk);
      #1;
      load = 1'b0;
      check("fine written during the load", fine, 25);
      run_pair(1, -1);
      run_pair(1, -1);
      check("no pending fine write after the load", fine, 25);
      preset_fine = 8'd0;
      gear = 1'b0;
    end

    // no update without the enable, in every gear
    for (int setting = 0; setting < 3; setting++) begin
      gear         = (setting == 1);
      lock_setting = (setting == 2);
      load_preset(128, 32, 1023, 1023);
      cycle(thermometer_of(15), 1'b1, 1'b0);
      cycle(thermometer_of(15), 1'b0, 1'b0);
      check($sformatf("fine held between updates, gear input %0d, lock input %0d", !gear,
                      !lock_setting), fine, 128);
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
