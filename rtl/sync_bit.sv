// ==========================================================================================
// sync_bit.sv  two-flop synchroniser
// ==========================================================================================
// WIDTH above 1 is only for Gray-coded values, where one bit changes at a time.
module sync_bit #(
  parameter int WIDTH       = 1,
  parameter bit RESET_VALUE = 1'b0
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] stage;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      stage <= {WIDTH{RESET_VALUE}};
      q     <= {WIDTH{RESET_VALUE}};
    end else begin
      stage <= d;
      q     <= stage;
    end

endmodule
