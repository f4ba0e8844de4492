// ==========================================================================================
// reset_sync.sv  asynchronous assert, synchronous release
// ==========================================================================================
module reset_sync (
  input  logic clock,
  input  logic reset_in_n,
  output logic reset_n
);

  logic stage;

  always_ff @(posedge clock or negedge reset_in_n)
    if (!reset_in_n) begin
      stage   <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      stage   <= 1'b1;
      reset_n <= stage;
    end

endmodule
