// ==========================================================================================
// mapper_chain.sv  mapper and band look-up as in the calibrator
// ==========================================================================================
module mapper_chain (
  input  logic               clock,
  input  logic               reset_n,
  input  logic               start,
  input  logic [9:0]         nr,
  input  logic [4:0]         n,
  input  logic signed [28:0] c0,
  input  logic signed [28:0] c1,
  input  logic signed [28:0] c2,
  output logic               done,
  output logic [15:0]        dc,
  output logic [4:0]         code
);

  logic map_done;

  mapper u_mapper (
    .clock   (clock),
    .reset_n (reset_n),
    .start   (start),
    .nr      (nr),
    .c0      (c0),
    .c1      (c1),
    .c2      (c2),
    .done    (map_done),
    .dc      (dc)
  );

  band_lookup #(.HOLD_INPUTS(1'b0)) u_band_lookup (
    .clock   (clock),
    .reset_n (reset_n),
    .start   (map_done),
    .n       (n),
    .dc      (dc),
    .done    (done),
    .code    (code)
  );

endmodule
