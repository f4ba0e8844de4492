// ==========================================================================================
// loop_logic.sv  pll_ctrl and its register master for d_cosim
// ==========================================================================================
`timescale 1ps/1ps

// d_cosim maps its first net onto the top bit of each vector.
//   inputs   REF FB WLO WHI
//   outputs  PRE inverted, GEAR CPEN DIVRSTB WCK, BAND[0..4], DIVSEL[0..3], LOCK ERR
module loop_logic (
  input  logic [3:0]  inputs,
  output logic [15:0] outputs
);

  `include "pll_ctrl_params.svh"

  // ----------------------------------------------------------------------------------------
  // Writes before the release
  // ----------------------------------------------------------------------------------------
  // The re-acquire command is taken on the edge after its write, and the loop is released
  // REF_EDGES_BEFORE_RELEASE + 1 edges later. BAND and NDIV are written on the two edges
  // before the command. The REF domain takes writes from its third edge on.
  localparam int COMMAND_LEAD  = REF_EDGES_BEFORE_RELEASE + 2;
  localparam int FIRST_RELEASE = COMMAND_LEAD + 5;

  localparam logic [3:0] ADDR_COMMAND = 4'd1;
  localparam logic [3:0] ADDR_BAND    = 4'd2;
  localparam logic [3:0] ADDR_NDIV    = 4'd3;

  logic        ref_clock;
  logic        fb;
  logic        wlo;
  logic        whi;
  logic        reset_n;
  logic        ready = 1'b0;
  logic [3:0]  addr;
  logic [31:0] wdata;
  logic        we;
  logic [31:0] rdata;
  logic        en;
  logic        sen;
  logic        srstb;
  logic        vcoen;
  logic [4:0]  band;
  logic [3:0]  divsel;
  logic        pre;
  logic        gear;
  logic        cpen;
  logic        divrstb;
  logic        wck;
  logic        lock;
  logic        lol;
  logic        err;
  int          code;
  int          n;
  int          release_edge;
  int          edges = 0;

  assign {ref_clock, fb, wlo, whi} = inputs;

  // ----------------------------------------------------------------------------------------
  // Settings from the deck
  // ----------------------------------------------------------------------------------------
  // An error line ends the run so that the deck's log check fails it, because d_cosim
  // itself carries on with frozen outputs when the Verilog run stops.
  initial begin
    if (!$value$plusargs("code=%d", code) || !$value$plusargs("n=%d", n) ||
        !$value$plusargs("release_edge=%d", release_edge)) begin
      $display("Error: loop_logic needs +code, +n and +release_edge");
      $finish;
    end
    if (code < 0 || code > 31 || n < N_LOW || n > N_HIGH || n % 2 != 0 ||
        release_edge < FIRST_RELEASE || release_edge >= CALIBRATION_TIMEOUT_REF) begin
      $display("Error: loop_logic settings out of range (code %0d, n %0d, release edge %0d)",
               code, n, release_edge);
      $finish;
    end
  end

  // ----------------------------------------------------------------------------------------
  // Reset
  // ----------------------------------------------------------------------------------------
  // RSTN falls at 1 ps, once every flop waits on it, and rises at 2 ps. The outputs show
  // the reset values until then, because d_cosim has no use for an unknown.
  initial begin
    reset_n = 1'b1;
    #1 reset_n = 1'b0;
    #1 reset_n = 1'b1;
    ready = 1'b1;
  end

  // ----------------------------------------------------------------------------------------
  // Register master on REF rising
  // ----------------------------------------------------------------------------------------
  always_ff @(posedge ref_clock)
    edges <= edges + 1;

  always_comb begin
    we    = 1'b0;
    addr  = 4'd0;
    wdata = 32'd0;
    if (edges == release_edge - COMMAND_LEAD - 3) begin
      we    = 1'b1;
      addr  = ADDR_BAND;
      wdata = 32'(code) | 32'h20;
    end else if (edges == release_edge - COMMAND_LEAD - 2) begin
      we    = 1'b1;
      addr  = ADDR_NDIV;
      wdata = 32'(n);
    end else if (edges == release_edge - COMMAND_LEAD - 1) begin
      we    = 1'b1;
      addr  = ADDR_COMMAND;
      wdata = 32'h1;
    end
  end

  // ----------------------------------------------------------------------------------------
  // Logic
  // ----------------------------------------------------------------------------------------
  pll_ctrl u_pll_ctrl (
    .RSTN    (reset_n),
    .REF     (ref_clock),
    .FB      (fb),
    .SCKC    (1'b0),
    .SCKR    (1'b0),
    .WLO     (wlo),
    .WHI     (whi),
    .ADDR    (addr),
    .WDATA   (wdata),
    .WE      (we),
    .RDATA   (rdata),
    .EN      (en),
    .SEN     (sen),
    .SRSTB   (srstb),
    .VCOEN   (vcoen),
    .BAND    (band),
    .DIVSEL  (divsel),
    .PRE     (pre),
    .GEAR    (gear),
    .CPEN    (cpen),
    .DIVRSTB (divrstb),
    .WCK     (wck),
    .LOCK    (lock),
    .LOL     (lol),
    .ERR     (err)
  );

  // ----------------------------------------------------------------------------------------
  // Output vector
  // ----------------------------------------------------------------------------------------
  // PRE goes out inverted and its bridge inverts it back, so that the all-zero outputs
  // d_cosim holds through the operating point leave the preset asserted.
  localparam logic [4:0] RESET_BAND   = 5'(BAND_RESET);
  localparam logic [3:0] RESET_DIVSEL = 4'(N_RESET / 2);

  logic [15:0] live;
  logic [15:0] held;

  assign live = {~pre, gear, cpen, divrstb, wck,
                 band[0], band[1], band[2], band[3], band[4],
                 divsel[0], divsel[1], divsel[2], divsel[3], lock, err};
  assign held = {1'b0, 4'b0000,
                 RESET_BAND[0], RESET_BAND[1], RESET_BAND[2], RESET_BAND[3], RESET_BAND[4],
                 RESET_DIVSEL[0], RESET_DIVSEL[1], RESET_DIVSEL[2], RESET_DIVSEL[3], 2'b00};
  assign outputs = ready ? live : held;

endmodule
