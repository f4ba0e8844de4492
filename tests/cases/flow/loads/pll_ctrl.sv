// =========================================================================================
// pll_ctrl.sv  outputs for the load generator's tests
// =========================================================================================
module pll_ctrl (
  input  logic       REF,
  output logic       GEAR,
  output logic [0:0] BAND,
  output logic       PRE,
  output logic [1:0] RDATA,
  output logic       LOCK
);
endmodule
