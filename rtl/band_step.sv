// ==========================================================================================
// band_step.sv  fast-lock gear and one-code window check
// ==========================================================================================
module band_step (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic       stop,
  input  logic       wlo,
  input  logic       whi,
  input  logic [4:0] band,
  output logic       gear,
  output logic       in_window,
  output logic       step,
  output logic       fail,
  output logic [4:0] next_band
);

  `include "pll_ctrl_params.svh"

  localparam int GEAR_BITS  = $clog2(GEAR_REF_CYCLES + 1);
  localparam int CHECK_BITS = $clog2(CHECK_REF_CYCLES + 1);

  logic [GEAR_BITS-1:0]  gear_count;
  logic [CHECK_BITS-1:0] check_count;
  logic                  checking;

  // A higher code is a slower ring, so VCTRL above VHI calls for a lower code.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      gear        <= 1'b0;
      gear_count  <= '0;
      checking    <= 1'b0;
      check_count <= '0;
      in_window   <= 1'b0;
      step        <= 1'b0;
      fail        <= 1'b0;
      next_band   <= '0;
    end else begin
      in_window <= 1'b0;
      step      <= 1'b0;
      fail      <= 1'b0;

      if (stop) begin
        gear     <= 1'b0;
        checking <= 1'b0;
      end else if (start) begin
        gear        <= 1'b1;
        gear_count  <= '0;
        checking    <= 1'b1;
        check_count <= '0;
      end else begin
        // gear timing
        if (gear) begin
          if (gear_count == GEAR_BITS'(GEAR_REF_CYCLES - 1))
            gear <= 1'b0;
          else
            gear_count <= gear_count + 1'b1;
        end

        // window check, and the gear again after a step
        if (checking) begin
          if (check_count != CHECK_BITS'(CHECK_REF_CYCLES - 1)) begin
            check_count <= check_count + 1'b1;
          end else if (wlo && whi) begin
            checking <= 1'b0;
            fail     <= 1'b1;
          end else if (whi || wlo) begin
            if ((whi && band == 5'd0) || (wlo && band == 5'd31)) begin
              checking <= 1'b0;
              fail     <= 1'b1;
            end else begin
              step        <= 1'b1;
              next_band   <= whi ? band - 1'b1 : band + 1'b1;
              gear        <= 1'b1;
              gear_count  <= '0;
              check_count <= '0;
            end
          end else begin
            checking  <= 1'b0;
            in_window <= 1'b1;
          end
        end
      end
    end

endmodule
