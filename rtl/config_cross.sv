// ==========================================================================================
// config_cross.sv  N and mapper coefficients from REF to SCKC
// ==========================================================================================
module config_cross (
  input  logic               ref_clock,
  input  logic               ref_reset_n,
  input  logic               written,
  input  logic [4:0]         n,
  input  logic signed [28:0] c0,
  input  logic signed [28:0] c1,
  input  logic signed [28:0] c2,

  input  logic               sckc,
  input  logic               sckc_reset_n,
  input  logic               accept,
  output logic               changing,
  output logic [4:0]         n_sckc,
  output logic signed [28:0] c0_sckc,
  output logic signed [28:0] c1_sckc,
  output logic signed [28:0] c2_sckc
);

  `include "pll_ctrl_params.svh"

  localparam int BITS = 5 + 3 * COEFFICIENT_WIDTH;
  localparam logic [BITS-1:0] DEFAULTS = {5'(N_RESET), C0_DEFAULT, C1_DEFAULT, C2_DEFAULT};

  logic [BITS-1:0] live;
  logic [BITS-1:0] held;
  logic            pending;
  logic            request;
  logic            request_sync;
  logic            acknowledge;
  logic            acknowledge_sync;

  // SCKC reads the REF-side bundle itself. The bundle changes only while SCKC acknowledges,
  // and SCKC neither starts nor runs a mapper pass or band look-up in that time.
  assign live     = {n, c0, c1, c2};
  assign changing = acknowledge;
  assign {n_sckc, c0_sckc, c1_sckc, c2_sckc} = held;

  // ----------------------------------------------------------------------------------------
  // REF side, four-phase request, bundle taken on the acknowledge
  // ----------------------------------------------------------------------------------------
  // A write that comes with the acknowledge keeps the request pending, so that it is
  // carried by one more handshake.
  sync_bit u_acknowledge_sync (.clock(ref_clock), .reset_n(ref_reset_n), .d(acknowledge), .q(acknowledge_sync));

  always_ff @(posedge ref_clock or negedge ref_reset_n)
    if (!ref_reset_n) begin
      held    <= DEFAULTS;
      pending <= 1'b0;
      request <= 1'b0;
    end else begin
      if (written)
        pending <= 1'b1;
      if (!request && !acknowledge_sync && pending) begin
        request <= 1'b1;
      end else if (request && acknowledge_sync) begin
        held    <= live;
        request <= 1'b0;
        if (!written)
          pending <= 1'b0;
      end
    end

  // ----------------------------------------------------------------------------------------
  // SCKC side, acknowledged only between mapper passes
  // ----------------------------------------------------------------------------------------
  sync_bit u_request_sync (.clock(sckc), .reset_n(sckc_reset_n), .d(request), .q(request_sync));

  always_ff @(posedge sckc or negedge sckc_reset_n)
    if (!sckc_reset_n)
      acknowledge <= 1'b0;
    else if (request_sync && accept)
      acknowledge <= 1'b1;
    else if (!request_sync)
      acknowledge <= 1'b0;

endmodule
