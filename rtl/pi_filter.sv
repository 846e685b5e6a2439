// =============================================================================
// pi_filter.sv      Geared PI filter to the DCO bank codes
// =============================================================================

`timescale 1ps/1ps

module pi_filter #(
  parameter logic [7:0] FineReset   = 8'd128,
  parameter logic [5:0] CoarseReset = 6'd32
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              load_i,
  input  logic              update_i,
  input  logic              coarse_write_i,
  input  logic              fine_write_i,
  input  logic              acquire_i,
  input  logic              lock_i,
  input  logic        [1:0] kp_gear_i,
  input  logic        [1:0] ki_gear_i,
  input  logic signed [5:0] pair_sum_i,
  input  logic        [9:0] kp_i,
  input  logic        [9:0] ki_i,
  input  logic        [9:0] kp_lock_i,
  input  logic        [9:0] ki_lock_i,
  input  logic        [7:0] preset_fine_i,
  input  logic        [5:0] preset_coarse_i,
  output logic        [7:0] fine_o,
  output logic        [5:0] coarse_o
);

  // ---------------------------------------------------------------------------
  // Number formats
  // ---------------------------------------------------------------------------

  // The integrator holds fine LSB with 15 fractional bits. kp carries 9
  // fractional bits and ki 15, both per unit of the pair sum.
  localparam int unsigned FracBits   = 15;
  localparam int unsigned KpFracBits = 9;

  localparam logic signed [25:0] IntegratorMax = 26'sd255 <<< FracBits;
  localparam logic signed [25:0] RoundHalf     = 26'sd1 <<< (FracBits - 1);

  logic        [22:0] integrator_d, integrator_q;
  logic        [14:0] residue_d, residue_q;
  logic         [7:0] fine_d, fine_q;
  logic         [5:0] coarse_d, coarse_q;
  logic               coarse_pending_d, coarse_pending_q;
  logic               fine_pending_d, fine_pending_q;

  logic               lock_gear;
  logic         [9:0] kp_base;
  logic         [9:0] ki_base;
  logic         [2:0] kp_scale;
  logic         [4:0] ki_scale;
  logic        [11:0] kp_geared;
  logic        [13:0] ki_geared;
  logic signed [17:0] proportional;
  logic signed [19:0] integral_step;
  logic signed [25:0] fine_step;
  logic signed [25:0] integrator_sum;
  logic signed [25:0] integrator_clamped;
  logic signed [25:0] fine_offset;
  logic signed [25:0] fine_sum;
  logic        [22:0] integrator_next;
  logic         [7:0] fine_integer;
  logic        [14:0] fine_fraction;

  // ---------------------------------------------------------------------------
  // Gears
  // ---------------------------------------------------------------------------

  assign lock_gear = lock_i && !acquire_i;
  assign kp_base   = lock_gear ? kp_lock_i : kp_i;
  assign ki_base   = lock_gear ? ki_lock_i : ki_i;

  // The acquisition gear scales kp by kp_gear + 1 and ki by the square of
  // ki_gear + 1, which keeps the damping when both selects are equal. The
  // widths hold 4 x 1023 and 16 x 1023 times any 6-bit pair sum, down to -32.
  always_comb begin
    kp_scale = 3'd1;
    ki_scale = 5'd1;
    if (acquire_i) begin
      kp_scale = 3'(kp_gear_i) + 3'd1;
      case (ki_gear_i)
        2'd0:    ki_scale = 5'd1;
        2'd1:    ki_scale = 5'd4;
        2'd2:    ki_scale = 5'd9;
        default: ki_scale = 5'd16;
      endcase
    end
  end

  assign kp_geared = 12'(kp_base) * 12'(kp_scale);
  assign ki_geared = 14'(ki_base) * 14'(ki_scale);

  // ---------------------------------------------------------------------------
  // Proportional and integral paths
  // ---------------------------------------------------------------------------

  // A positive pair sum means DIV lags REF and the DCO is slow. A higher code
  // adds capacitance, so both paths subtract.
  assign proportional  = $signed({1'b0, kp_geared}) * pair_sum_i;
  assign integral_step = $signed({1'b0, ki_geared}) * pair_sum_i;

  // A fine write in tracking moves the integrator by the written code, read
  // as a signed offset, at the next update. The fine code moves with it.
  assign fine_step      = fine_pending_q ? (26'($signed(preset_fine_i)) <<< FracBits) : '0;
  assign integrator_sum = $signed({3'b000, integrator_q}) + fine_step - 26'(integral_step);

  always_comb begin
    if (integrator_sum < 0) begin
      integrator_clamped = '0;
    end else if (integrator_sum > IntegratorMax) begin
      integrator_clamped = IntegratorMax;
    end else begin
      integrator_clamped = integrator_sum;
    end
  end

  // The lock gear carries the fraction of the fine code from update to
  // update in place of the rounding half. Its proportional step is mostly
  // below one code and would otherwise be rounded away.
  assign fine_offset = lock_gear ? $signed({11'd0, residue_q}) : RoundHalf;

  assign fine_sum = integrator_clamped
                  - (26'(proportional) <<< (FracBits - KpFracBits))
                  + fine_offset;

  assign integrator_next = integrator_clamped[22:0];
  assign fine_integer    = fine_sum[22:15];
  assign fine_fraction   = fine_sum[14:0];

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------

  // A coarse write in tracking reaches the bank at the next update, which
  // also moves the fine code as usual. The register takes the new code on
  // the write's edge, so a write on an update edge waits for the next one.
  // A fine write is held the same way.
  always_comb begin
    integrator_d     = integrator_q;
    residue_d        = residue_q;
    fine_d           = fine_q;
    coarse_d         = coarse_q;
    coarse_pending_d = coarse_pending_q;
    fine_pending_d   = fine_pending_q;

    if (load_i) begin
      integrator_d     = {preset_fine_i, 15'd0};
      residue_d        = '0;
      fine_d           = preset_fine_i;
      coarse_d         = preset_coarse_i;
      coarse_pending_d = 1'b0;
      fine_pending_d   = 1'b0;
    end else begin
      if (update_i) begin
        integrator_d = integrator_next;
        residue_d    = '0;
        if (fine_sum < 0) begin
          fine_d = 8'd0;
        end else if (fine_sum > IntegratorMax) begin
          fine_d = 8'd255;
        end else begin
          fine_d = fine_integer;
          if (lock_gear) begin
            residue_d = fine_fraction;
          end
        end
        if (coarse_pending_q) begin
          coarse_d         = preset_coarse_i;
          coarse_pending_d = 1'b0;
        end
        fine_pending_d = 1'b0;
      end
      if (coarse_write_i) begin
        coarse_pending_d = 1'b1;
      end
      if (fine_write_i) begin
        fine_pending_d = 1'b1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      integrator_q     <= {FineReset, 15'd0};
      residue_q        <= '0;
      fine_q           <= FineReset;
      coarse_q         <= CoarseReset;
      coarse_pending_q <= 1'b0;
      fine_pending_q   <= 1'b0;
    end else begin
      integrator_q     <= integrator_d;
      residue_q        <= residue_d;
      fine_q           <= fine_d;
      coarse_q         <= coarse_d;
      coarse_pending_q <= coarse_pending_d;
      fine_pending_q   <= fine_pending_d;
    end
  end

  assign fine_o   = fine_q;
  assign coarse_o = coarse_q;

endmodule
