// ==========================================================================================
// band_lookup.sv  band code from N and Dc
// ==========================================================================================
module band_lookup (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic [4:0]  n,
  input  logic [15:0] dc,
  output logic        done,
  output logic [4:0]  code
);

  `include "pll_ctrl_params.svh"

  logic                       busy;
  logic [BAND_INDEX_BITS-1:0] index;
  logic [4:0]                 n_held;
  logic [15:0]                dc_held;

  // thresholds rise, so the walk stops at the first one above Dc
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      busy    <= 1'b0;
      index   <= '0;
      n_held  <= '0;
      dc_held <= '0;
      done    <= 1'b0;
      code    <= 5'(BAND_RESET);
    end else begin
      done <= 1'b0;
      if (start) begin
        busy    <= 1'b1;
        index   <= '0;
        n_held  <= n;
        dc_held <= dc;
      end else if (busy) begin
        if (index < band_limit(n_held) && dc_held >= band_threshold(n_held, index)) begin
          index <= index + 1'b1;
        end else begin
          busy <= 1'b0;
          done <= 1'b1;
          code <= band_code(n_held, index);
        end
      end
    end

endmodule
