// ==========================================================================================
// config_cross.sv  N and coefficients from REF to SCKC
// ==========================================================================================
module config_cross (
  input  logic               ref_clock,
  input  logic               ref_reset_n,
  input  logic [4:0]         n,
  input  logic signed [31:0] c0,
  input  logic signed [31:0] c1,
  input  logic signed [31:0] c2,

  input  logic               sckc,
  input  logic               sckc_reset_n,
  input  logic               accept,
  output logic [4:0]         n_sckc,
  output logic signed [31:0] c0_sckc,
  output logic signed [31:0] c1_sckc,
  output logic signed [31:0] c2_sckc
);

  `include "pll_ctrl_params.svh"

  localparam int BITS = 5 + 3 * 32;
  localparam logic [BITS-1:0] DEFAULTS = {5'(N_RESET), C0_DEFAULT, C1_DEFAULT, C2_DEFAULT};

  logic [BITS-1:0] live;
  logic [BITS-1:0] held;
  logic [BITS-1:0] copy;
  logic            request;
  logic            request_sync;
  logic            acknowledge;
  logic            acknowledge_sync;

  assign live = {n, c0, c1, c2};
  assign {n_sckc, c0_sckc, c1_sckc, c2_sckc} = copy;

  // ----------------------------------------------------------------------------------------
  // REF side, four-phase request with the bundle held
  // ----------------------------------------------------------------------------------------
  sync_bit u_acknowledge_sync (.clock(ref_clock), .reset_n(ref_reset_n), .d(acknowledge), .q(acknowledge_sync));

  always_ff @(posedge ref_clock or negedge ref_reset_n)
    if (!ref_reset_n) begin
      held    <= DEFAULTS;
      request <= 1'b0;
    end else if (!request && !acknowledge_sync && live != held) begin
      held    <= live;
      request <= 1'b1;
    end else if (request && acknowledge_sync) begin
      request <= 1'b0;
    end

  // ----------------------------------------------------------------------------------------
  // SCKC side, taken only between mapper runs
  // ----------------------------------------------------------------------------------------
  sync_bit u_request_sync (.clock(sckc), .reset_n(sckc_reset_n), .d(request), .q(request_sync));

  always_ff @(posedge sckc or negedge sckc_reset_n)
    if (!sckc_reset_n) begin
      copy        <= DEFAULTS;
      acknowledge <= 1'b0;
    end else if (request_sync && !acknowledge && accept) begin
      copy        <= held;
      acknowledge <= 1'b1;
    end else if (!request_sync) begin
      acknowledge <= 1'b0;
    end

endmodule
