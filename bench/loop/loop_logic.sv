// =============================================================================
// loop_logic.sv      The loop benches' d_cosim wrapper of the logic
// =============================================================================
//
// The specification asks for a loop started from its presets. The product's
// registers keep their reset values; this wrapper, which only the loop
// benches compile, gives the logic the run's presets, gains and gear as reset
// values, so the run needs no register writes through the port. Each run
// compiles it in its own folder with iverilog -P, one value a parameter.

`timescale 1ps/1ps

module loop_logic #(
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

  imatra_logic #(
    .KpReset             (KpReset),
    .KiReset             (KiReset),
    .PresetFineReset     (PresetFineReset),
    .PresetCoarseReset   (PresetCoarseReset),
    .AcquireUpdatesReset (AcquireUpdatesReset),
    .KpGearReset         (KpGearReset),
    .KiGearReset         (KiGearReset),
    .HoldCycles          (HoldCycles)
  ) u_logic (
    .din  (din),
    .dout (dout)
  );

endmodule
