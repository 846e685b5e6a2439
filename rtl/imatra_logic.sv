// =============================================================================
// imatra_logic.sv      Lock-time logic top for d_cosim
// =============================================================================

`timescale 1ps/1ps

// The parameters are the registers' reset values and the sequencer's hold.
// The product takes the defaults; a bench that starts the loop from its
// presets sets them in its own wrapper.
module imatra_logic #(
  parameter logic [9:0] KpReset             = 10'd430,
  parameter logic [9:0] KiReset             = 10'd500,
  parameter logic [7:0] PresetFineReset     = 8'd128,
  parameter logic [5:0] PresetCoarseReset   = 6'd32,
  parameter logic [6:0] AcquireUpdatesReset = 7'd0,
  parameter logic [1:0] KpGearReset         = 2'd2,
  parameter logic [1:0] KiGearReset         = 2'd2,
  parameter int unsigned HoldCycles         = 4
) (
  input  logic [31:0] din,
  output logic [20:0] dout
);

  // ---------------------------------------------------------------------------
  // Input and output vectors
  // ---------------------------------------------------------------------------

  // ngspice's Icarus shim keeps each port in one 32-bit word, so a wider
  // vector loses its upper bits. The configuration comes in through a write
  // port to stay within 32 inputs.
  logic        ref_clk;
  logic        rst_n;
  logic        word_clk;
  logic [14:0] therm;
  logic [10:0] config_data;
  logic  [2:0] config_address;

  logic              acquire;
  logic              word_valid;
  logic signed [4:0] word;
  logic        [7:0] fine;
  logic        [5:0] coarse;

  assign ref_clk        = din[0];
  assign rst_n          = din[1];
  assign word_clk       = din[2];
  assign therm          = din[17:3];
  assign config_data    = din[28:18];
  assign config_address = din[31:29];

  assign dout = {acquire, word_valid, word, fine, coarse};

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------

  logic rst_meta_q;
  logic rst_sync_q;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta_q <= 1'b0;
      rst_sync_q <= 1'b0;
    end else begin
      rst_meta_q <= 1'b1;
      rst_sync_q <= rst_meta_q;
    end
  end

  // ---------------------------------------------------------------------------
  // Configuration
  // ---------------------------------------------------------------------------

  logic       config_write;
  logic       coarse_write;
  logic       fine_write;
  logic [9:0] kp;
  logic [9:0] ki;
  logic [7:0] preset_fine;
  logic [5:0] preset_coarse;
  logic [7:0] acquire_updates;
  logic [1:0] kp_gear;
  logic [1:0] ki_gear;
  logic [9:0] kp_lock;
  logic [9:0] ki_lock;

  config_regs #(
    .KpReset             (KpReset),
    .KiReset             (KiReset),
    .PresetFineReset     (PresetFineReset),
    .PresetCoarseReset   (PresetCoarseReset),
    .AcquireUpdatesReset (AcquireUpdatesReset),
    .KpGearReset         (KpGearReset),
    .KiGearReset         (KiGearReset)
  ) u_config_regs (
    .clk_i             (ref_clk),
    .rst_ni            (rst_sync_q),
    .address_i         (config_address),
    .data_i            (config_data),
    .write_o           (config_write),
    .coarse_write_o    (coarse_write),
    .fine_write_o      (fine_write),
    .kp_o              (kp),
    .ki_o              (ki),
    .preset_fine_o     (preset_fine),
    .preset_coarse_o   (preset_coarse),
    .acquire_updates_o (acquire_updates),
    .kp_gear_o         (kp_gear),
    .ki_gear_o         (ki_gear),
    .kp_lock_o         (kp_lock),
    .ki_lock_o         (ki_lock)
  );

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  logic load;
  logic capture_first;
  logic update;

  sequencer #(
    .HoldCycles (HoldCycles)
  ) u_sequencer (
    .clk_i             (ref_clk),
    .rst_ni            (rst_sync_q),
    .config_write_i    (config_write),
    .acquire_updates_i (acquire_updates),
    .load_o            (load),
    .capture_first_o   (capture_first),
    .update_o          (update),
    .acquire_o         (acquire)
  );

  assign word_valid = update;

  // ---------------------------------------------------------------------------
  // TDC word, lock detector and PI filter
  // ---------------------------------------------------------------------------

  logic signed [5:0] pair_sum;
  logic              lock;
  logic              lol;

  tdc_decode u_tdc_decode (
    .clk_i            (ref_clk),
    .word_clk_i       (word_clk),
    .rst_ni           (rst_sync_q),
    .therm_i          (therm),
    .capture_first_i  (capture_first),
    .word_o           (word),
    .saturated_high_o (),
    .saturated_low_o  (),
    .pair_sum_o       (pair_sum)
  );

  // The mask stays low until calibration and the wake window exist.
  lock_detect u_lock_detect (
    .clk_i    (ref_clk),
    .rst_ni   (rst_sync_q),
    .load_i   (load),
    .mask_i   (1'b0),
    .enable_i (capture_first | update),
    .word_i   (word),
    .update_i (update),
    .fine_i   (fine),
    .lock_o   (lock),
    .lol_o    (lol)
  );

  pi_filter #(
    .FineReset   (PresetFineReset),
    .CoarseReset (PresetCoarseReset)
  ) u_pi_filter (
    .clk_i           (ref_clk),
    .rst_ni          (rst_sync_q),
    .load_i          (load),
    .update_i        (update),
    .coarse_write_i  (coarse_write),
    .fine_write_i    (fine_write),
    .acquire_i       (acquire),
    .lock_i          (lock),
    .kp_gear_i       (kp_gear),
    .ki_gear_i       (ki_gear),
    .pair_sum_i      (pair_sum),
    .kp_i            (kp),
    .ki_i            (ki),
    .kp_lock_i       (kp_lock),
    .ki_lock_i       (ki_lock),
    .preset_fine_i   (preset_fine),
    .preset_coarse_i (preset_coarse),
    .fine_o          (fine),
    .coarse_o        (coarse)
  );

endmodule
