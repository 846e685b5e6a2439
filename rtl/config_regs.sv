// =============================================================================
// config_regs.sv      Gains, presets and gears behind a write port
// =============================================================================

`timescale 1ps/1ps

module config_regs #(
  parameter logic [9:0] KpReset             = 10'd430,
  parameter logic [9:0] KiReset             = 10'd500,
  parameter logic [7:0] PresetFineReset     = 8'd128,
  parameter logic [5:0] PresetCoarseReset   = 6'd32,
  parameter logic [6:0] AcquireUpdatesReset = 7'd0,
  parameter logic [1:0] KpGearReset         = 2'd2,
  parameter logic [1:0] KiGearReset         = 2'd2,
  parameter logic [9:0] KpLockReset         = 10'd107,
  parameter logic [9:0] KiLockReset         = 10'd31
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic  [2:0] address_i,
  input  logic [10:0] data_i,
  output logic        write_o,
  output logic        coarse_write_o,
  output logic        fine_write_o,
  output logic  [9:0] kp_o,
  output logic  [9:0] ki_o,
  output logic  [7:0] preset_fine_o,
  output logic  [5:0] preset_coarse_o,
  output logic  [7:0] acquire_updates_o,
  output logic  [1:0] kp_gear_o,
  output logic  [1:0] ki_gear_o,
  output logic  [9:0] kp_lock_o,
  output logic  [9:0] ki_lock_o
);

  typedef enum logic [2:0] {
    ADDR_IDLE          = 3'd0,
    ADDR_KP            = 3'd1,
    ADDR_KI            = 3'd2,
    ADDR_PRESET_FINE   = 3'd3,
    ADDR_PRESET_COARSE = 3'd4,
    ADDR_ACQUIRE       = 3'd5,
    ADDR_KP_LOCK       = 3'd6,
    ADDR_KI_LOCK       = 3'd7
  } address_e;

  logic [9:0] kp_q;
  logic [9:0] ki_q;
  logic [7:0] preset_fine_q;
  logic [5:0] preset_coarse_q;
  logic [6:0] acquire_updates_q;
  logic [1:0] kp_gear_q;
  logic [1:0] ki_gear_q;
  logic [9:0] kp_lock_q;
  logic [9:0] ki_lock_q;

  // ---------------------------------------------------------------------------
  // Write decode
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      kp_q              <= KpReset;
      ki_q              <= KiReset;
      preset_fine_q     <= PresetFineReset;
      preset_coarse_q   <= PresetCoarseReset;
      acquire_updates_q <= AcquireUpdatesReset;
      kp_gear_q         <= KpGearReset;
      ki_gear_q         <= KiGearReset;
      kp_lock_q         <= KpLockReset;
      ki_lock_q         <= KiLockReset;
    end else begin
      case (address_e'(address_i))
        ADDR_KP:            kp_q            <= data_i[9:0];
        ADDR_KI:            ki_q            <= data_i[9:0];
        ADDR_PRESET_FINE:   preset_fine_q   <= data_i[7:0];
        ADDR_PRESET_COARSE: preset_coarse_q <= data_i[5:0];
        ADDR_KP_LOCK:       kp_lock_q       <= data_i[9:0];
        ADDR_KI_LOCK:       ki_lock_q       <= data_i[9:0];

        // One write sets the count and both gear selects, so a count written
        // alone leaves the gear at 1 kp and 1 ki.
        ADDR_ACQUIRE: begin
          acquire_updates_q <= data_i[6:0];
          kp_gear_q         <= data_i[8:7];
          ki_gear_q         <= data_i[10:9];
        end

        default: ;
      endcase
    end
  end

  assign write_o           = (address_i != ADDR_IDLE);
  assign coarse_write_o    = (address_i == ADDR_PRESET_COARSE);
  assign fine_write_o      = (address_i == ADDR_PRESET_FINE);
  assign kp_o              = kp_q;
  assign ki_o              = ki_q;
  assign preset_fine_o     = preset_fine_q;
  assign preset_coarse_o   = preset_coarse_q;
  assign acquire_updates_o = {1'b0, acquire_updates_q};
  assign kp_gear_o         = kp_gear_q;
  assign ki_gear_o         = ki_gear_q;
  assign kp_lock_o         = kp_lock_q;
  assign ki_lock_o         = ki_lock_q;

endmodule
