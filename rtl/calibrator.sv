// ==========================================================================================
// calibrator.sv  repeated sensor calibration on SCKC
// ==========================================================================================
module calibrator (
  input  logic               clock,
  input  logic               reset_n,
  input  logic               hold,
  input  logic [4:0]         n,
  input  logic signed [28:0] c0,
  input  logic signed [28:0] c1,
  input  logic signed [28:0] c2,
  input  logic               changing,
  output logic               accept,

  output logic               count_start,
  output logic               count_abort,
  input  logic               count_done,
  input  logic [9:0]         count_nr,
  input  logic               count_overrun,
  input  logic               count_sckr_stopped,

  output logic               valid,
  output logic               acknowledge,
  output logic               error,
  output logic [9:0]         result_nr,
  output logic [15:0]        result_dc,
  output logic [4:0]         result_code,
  output logic [4:0]         result_n,
  output logic [2:0]         result_cause
);

  `include "pll_ctrl_params.svh"

  localparam logic [2:0] CAUSE_NONE      = 3'd0;
  localparam logic [2:0] CAUSE_RANGE     = 3'd1;
  localparam logic [2:0] CAUSE_SATURATED = 3'd2;
  localparam logic [2:0] CAUSE_SCKR      = 3'd4;
  localparam int WAIT_BITS   = $clog2(ENABLE_WAIT_SCKC + 1);
  localparam int SETTLE_BITS = $clog2(PRESET_SETTLE_SCKC + 1);

  typedef enum logic [2:0] {WAIT, COUNT, READY, MAP, STORE, NEXT, FROZEN, FAILED} phase_t;

  phase_t                 phase;
  logic [WAIT_BITS-1:0]   waited;
  logic [SETTLE_BITS-1:0] settle;
  logic                   settled;
  logic                   release_ready;
  logic                   map_start;
  logic                   map_done;
  logic [15:0]            map_dc;
  logic                   lookup_done;
  logic [4:0]             lookup_code;
  logic [2:0]             cause;

  assign settled       = (settle == SETTLE_BITS'(PRESET_SETTLE_SCKC));
  assign release_ready = hold && valid && settled;
  // N and the coefficients come straight from the crossing's bundle, which changes only
  // after an acknowledge given while accept is high. Accept is low from READY until the
  // look-up ends, so that a change acknowledged at the same edge can't meet a pass.
  assign accept        = (phase != READY && phase != MAP);

  // ----------------------------------------------------------------------------------------
  // Preset settling, counted from PRE asserted
  // ----------------------------------------------------------------------------------------
  // The domain leaves reset only when SEN rises, and SEN rises with PRE or after it.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      settle <= '0;
    else if (!settled)
      settle <= settle + 1'b1;

  // ----------------------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------------------
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      phase        <= WAIT;
      waited       <= '0;
      count_start  <= 1'b0;
      count_abort  <= 1'b0;
      map_start    <= 1'b0;
      cause        <= CAUSE_NONE;
      valid        <= 1'b0;
      acknowledge  <= 1'b0;
      error        <= 1'b0;
      result_nr    <= '0;
      result_dc    <= '0;
      result_code  <= 5'(BAND_RESET);
      result_n     <= '0;
      result_cause <= CAUSE_NONE;
    end else begin
      count_start <= 1'b0;
      count_abort <= 1'b0;
      map_start   <= 1'b0;

      case (phase)
        // regulators settle after the enable
        WAIT:
          if (waited == WAIT_BITS'(ENABLE_WAIT_SCKC)) begin
            phase       <= COUNT;
            count_start <= 1'b1;
          end else begin
            waited <= waited + 1'b1;
          end

        COUNT:
          if (release_ready) begin
            phase       <= FROZEN;
            count_abort <= 1'b1;
          end else if (count_done) begin
            if (count_sckr_stopped) begin
              phase <= STORE;
              cause <= CAUSE_SCKR;
            end else if (count_overrun) begin
              phase <= STORE;
              cause <= CAUSE_SATURATED;
            end else if (count_nr < 10'(NR_LOW) || count_nr > 10'(NR_HIGH)) begin
              phase <= STORE;
              cause <= CAUSE_RANGE;
            end else begin
              phase <= READY;
              cause <= CAUSE_NONE;
            end
          end

        // a bundle change in progress ends before the pass starts
        READY:
          if (release_ready) begin
            phase <= FROZEN;
          end else if (!changing) begin
            phase     <= MAP;
            map_start <= 1'b1;
          end

        // the band look-up follows the mapper in this phase
        MAP:
          if (release_ready)
            phase <= FROZEN;
          else if (lookup_done)
            phase <= STORE;

        STORE: begin
          valid        <= 1'b1;
          result_nr    <= count_nr;
          result_n     <= n;
          result_cause <= cause;
          result_dc    <= (cause == CAUSE_NONE) ? map_dc : 16'd0;
          result_code  <= (cause == CAUSE_NONE) ? lookup_code : 5'(BAND_RESET);
          if (cause != CAUSE_NONE) begin
            phase <= FAILED;
            error <= 1'b1;
          end else begin
            phase <= NEXT;
          end
        end

        // repeat until REF takes the result
        NEXT:
          if (release_ready) begin
            phase <= FROZEN;
          end else if (!hold) begin
            phase       <= COUNT;
            count_start <= 1'b1;
          end

        FROZEN:
          acknowledge <= 1'b1;

        FAILED:
          acknowledge <= hold;

        default: phase <= WAIT;
      endcase
    end

  // ----------------------------------------------------------------------------------------
  // Ratio, Dc and band code
  // ----------------------------------------------------------------------------------------
  mapper u_mapper (
    .clock   (clock),
    .reset_n (reset_n),
    .start   (map_start),
    .nr      (count_nr),
    .c0      (c0),
    .c1      (c1),
    .c2      (c2),
    .done    (map_done),
    .dc      (map_dc)
  );

  // Dc holds from the mapper's done and N from READY, so the look-up needs no copy of them
  band_lookup #(.HOLD_INPUTS(1'b0)) u_band_lookup (
    .clock   (clock),
    .reset_n (reset_n),
    .start   (map_done),
    .n       (n),
    .dc      (map_dc),
    .done    (lookup_done),
    .code    (lookup_code)
  );

endmodule
