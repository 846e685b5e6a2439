// =============================================================================
// sequencer.sv      Preset hold, then geared tracking at REF/2
// =============================================================================

`timescale 1ps/1ps

module sequencer #(
  parameter int unsigned HoldCycles = 4
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       config_write_i,
  input  logic [7:0] acquire_updates_i,
  output logic       load_o,
  output logic       capture_first_o,
  output logic       update_o,
  output logic       acquire_o
);

  localparam int unsigned CountWidth = $clog2(HoldCycles + 1);

  typedef enum logic {
    HOLD,
    TRACK
  } state_e;

  state_e                state_d, state_q;
  logic [CountWidth-1:0] count_d, count_q;
  logic                  second_d, second_q;
  logic                  acquire_d, acquire_q;
  logic            [7:0] updates_d, updates_q;

  // ---------------------------------------------------------------------------
  // State machine
  // ---------------------------------------------------------------------------

  // A configuration write during the hold restarts the count, so presets
  // written after reset release are in the codes before tracking starts.
  always_comb begin
    state_d   = state_q;
    count_d   = count_q;
    second_d  = 1'b0;
    acquire_d = acquire_q;
    updates_d = updates_q;

    case (state_q)
      HOLD: begin
        if (config_write_i) begin
          count_d = '0;
        end else if (count_q == CountWidth'(HoldCycles - 1)) begin
          state_d   = TRACK;
          acquire_d = (acquire_updates_i != 8'd0);
          updates_d = '0;
        end else begin
          count_d = count_q + 1'b1;
        end
      end

      // The gear ends on a count of updates, never on the error, so that a
      // model of the loop changes gear at the same word. The test is not an
      // equality, so a count lowered mid-gear ends the gear at the next update.
      TRACK: begin
        second_d = !second_q;
        if (acquire_q && second_q) begin
          if (updates_q + 8'd1 >= acquire_updates_i) begin
            acquire_d = 1'b0;
          end else begin
            updates_d = updates_q + 8'd1;
          end
        end
      end

      default: begin
        state_d = HOLD;
      end
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= HOLD;
      count_q   <= '0;
      second_q  <= 1'b0;
      acquire_q <= 1'b0;
      updates_q <= '0;
    end else begin
      state_q   <= state_d;
      count_q   <= count_d;
      second_q  <= second_d;
      acquire_q <= acquire_d;
      updates_q <= updates_d;
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  assign load_o          = (state_q == HOLD);
  assign capture_first_o = (state_q == TRACK) && !second_q;
  assign update_o        = (state_q == TRACK) &&  second_q;
  assign acquire_o       = acquire_q;

endmodule
