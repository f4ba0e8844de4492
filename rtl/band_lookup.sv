// ==========================================================================================
// band_lookup.sv  band code from N and Dc
// ==========================================================================================
module band_lookup #(
  parameter bit HOLD_INPUTS = 1'b1
) (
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
  logic                       above;

  // thresholds rise, so the walk stops at the first one above Dc
  assign above = index < band_limit(n_held) && dc_held >= band_threshold(n_held, index);

  // The index rests at its last value after done, so the code holds until the next start.
  assign code  = band_code(n_held, index);

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      busy <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy <= 1'b1;
      end else if (busy && !above) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
    end

  // loaded on every start, so without reset
  always_ff @(posedge clock)
    if (start)
      index <= '0;
    else if (busy && above)
      index <= index + 1'b1;

  // ----------------------------------------------------------------------------------------
  // Inputs
  // ----------------------------------------------------------------------------------------
  // Without the hold, N and Dc must stay unchanged from the start until the code is read.
  if (HOLD_INPUTS) begin : g_hold
    always_ff @(posedge clock)
      if (start) begin
        n_held  <= n;
        dc_held <= dc;
      end
  end else begin : g_direct
    assign n_held  = n;
    assign dc_held = dc;
  end

endmodule
