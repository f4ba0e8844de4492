// ==========================================================================================
// regs.sv  register block on REF
// ==========================================================================================
module regs (
  input  logic               clock,
  input  logic               reset_n,
  input  logic [3:0]         addr,
  input  logic [31:0]        wdata,
  input  logic               we,
  output logic [31:0]        rdata,

  input  logic [3:0]         state,
  input  logic               lock,
  input  logic               lol,
  input  logic               err,
  input  logic               calibrated,
  input  logic               stepped,
  input  logic [2:0]         cause,
  input  logic [4:0]         band,
  input  logic [9:0]         nr,
  input  logic [15:0]        dc,

  output logic               reacquire,
  output logic               recalibrate,
  output logic [4:0]         n,
  output logic               n_written,
  output logic               override,
  output logic [4:0]         override_code,
  output logic               band_written,
  output logic               coefficient_written,
  output logic signed [28:0] c0,
  output logic signed [28:0] c1,
  output logic signed [28:0] c2
);

  `include "pll_ctrl_params.svh"

  localparam logic [3:0] ADDR_STATUS  = 4'd0;
  localparam logic [3:0] ADDR_COMMAND = 4'd1;
  localparam logic [3:0] ADDR_BAND    = 4'd2;
  localparam logic [3:0] ADDR_NDIV    = 4'd3;
  localparam logic [3:0] ADDR_NR      = 4'd4;
  localparam logic [3:0] ADDR_DC      = 4'd5;
  localparam logic [3:0] ADDR_C0      = 4'd6;
  localparam logic [3:0] ADDR_C1      = 4'd7;
  localparam logic [3:0] ADDR_C2      = 4'd8;

  logic n_valid;

  assign n_valid = !wdata[0] && wdata[4:0] >= 5'(N_LOW) && wdata[4:0] <= 5'(N_HIGH);

  // ----------------------------------------------------------------------------------------
  // Writes
  // ----------------------------------------------------------------------------------------
  // An odd or out-of-range N is ignored so that DIVSEL never leaves 7 to 12.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      reacquire           <= 1'b0;
      recalibrate         <= 1'b0;
      n                   <= 5'(N_RESET);
      n_written           <= 1'b0;
      override            <= 1'b0;
      override_code       <= 5'(BAND_RESET);
      band_written        <= 1'b0;
      coefficient_written <= 1'b0;
      c0                  <= C0_DEFAULT;
      c1                  <= C1_DEFAULT;
      c2                  <= C2_DEFAULT;
    end else begin
      reacquire           <= we && addr == ADDR_COMMAND && wdata[0];
      recalibrate         <= we && addr == ADDR_COMMAND && wdata[1];
      n_written           <= we && addr == ADDR_NDIV && n_valid;
      band_written        <= we && addr == ADDR_BAND;
      coefficient_written <= we && (addr == ADDR_C0 || addr == ADDR_C1 || addr == ADDR_C2);

      if (we) begin
        case (addr)
          ADDR_BAND: begin
            override_code <= wdata[4:0];
            override      <= wdata[5];
          end
          ADDR_NDIV: if (n_valid) n <= wdata[4:0];
          ADDR_C0:   c0 <= wdata[28:0];
          ADDR_C1:   c1 <= wdata[28:0];
          ADDR_C2:   c2 <= wdata[28:0];
          default:   ;
        endcase
      end
    end

  // ----------------------------------------------------------------------------------------
  // Reads
  // ----------------------------------------------------------------------------------------
  // The coefficients read back sign-extended, whatever was written to bits 31 to 29.
  always_comb
    case (addr)
      ADDR_STATUS: rdata = {20'd0, cause, stepped, calibrated, err, lol, lock, state};
      ADDR_BAND:   rdata = {26'd0, override, band};
      ADDR_NDIV:   rdata = {27'd0, n};
      ADDR_NR:     rdata = {22'd0, nr};
      ADDR_DC:     rdata = {16'd0, dc};
      ADDR_C0:     rdata = 32'(c0);
      ADDR_C1:     rdata = 32'(c1);
      ADDR_C2:     rdata = 32'(c2);
      default:     rdata = 32'd0;
    endcase

endmodule
