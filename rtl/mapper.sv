// ==========================================================================================
// mapper.sv  sensor ratio, Dc by Horner's rule and band code
// ==========================================================================================
module mapper (
  input  logic               clock,
  input  logic               reset_n,
  input  logic               start,
  input  logic [9:0]         nr,
  input  logic [4:0]         n,
  input  logic signed [31:0] c0,
  input  logic signed [31:0] c1,
  input  logic signed [31:0] c2,
  output logic               done,
  output logic [15:0]        dc,
  output logic [4:0]         code
);

  `include "pll_ctrl_params.svh"

  // The product of a 32-bit coefficient grown by one Horner step and the ratio needs
  // 62 bits at Nr = 1, so no Nr can overflow these widths.
  localparam int PRODUCT_BITS = 64;
  localparam int TOTAL_BITS   = 48;
  localparam int STEP_BITS    = $clog2(DIVIDEND_BITS);
  localparam logic [DIVIDEND_BITS-1:0] DIVIDEND = DIVIDEND_BITS'(SENSOR_NC) << RATIO_BITS;

  typedef enum logic [2:0] {IDLE, DIVIDE, MULTIPLY, ADD, ROUND, FINISH, LOOKUP} phase_t;

  phase_t                          phase;
  logic [STEP_BITS-1:0]            step;
  logic [DIVIDEND_BITS-1:0]        ratio;
  logic [9:0]                      remainder;
  logic [10:0]                     trial;
  logic [DIVIDEND_BITS-1:0]        multiplier;
  logic signed [PRODUCT_BITS-1:0]  multiplicand;
  logic signed [PRODUCT_BITS-1:0]  product;
  logic signed [PRODUCT_BITS-1:0]  scaled;
  logic signed [TOTAL_BITS-1:0]    total;
  logic signed [TOTAL_BITS-1:0]    biased;
  logic signed [TOTAL_BITS-1:0]    rounded;
  logic signed [31:0]              coefficient;
  logic                            last_term;
  logic [15:0]                     dc_limited;
  logic                            lookup_start;
  logic                            lookup_done;

  assign trial       = {remainder, DIVIDEND[step]};
  assign scaled      = product >>> RATIO_BITS;
  assign coefficient = last_term ? c0 : c1;
  assign biased      = total + TOTAL_BITS'(1 << (COEFFICIENT_BITS - 1));
  assign rounded     = biased >>> COEFFICIENT_BITS;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      phase        <= IDLE;
      step         <= '0;
      ratio        <= '0;
      remainder    <= '0;
      multiplier   <= '0;
      multiplicand <= '0;
      product      <= '0;
      total        <= '0;
      last_term    <= 1'b0;
      lookup_start <= 1'b0;
      done         <= 1'b0;
      dc           <= '0;
    end else begin
      done         <= 1'b0;
      lookup_start <= 1'b0;

      case (phase)
        IDLE:
          if (start) begin
            phase     <= DIVIDE;
            step      <= STEP_BITS'(DIVIDEND_BITS - 1);
            ratio     <= '0;
            remainder <= '0;
          end

        // restoring division of SENSOR_NC << RATIO_BITS by Nr, one quotient bit a cycle
        DIVIDE: begin
          if (trial >= {1'b0, nr}) begin
            remainder <= 10'(trial - {1'b0, nr});
            ratio     <= {ratio[DIVIDEND_BITS-2:0], 1'b1};
          end else begin
            remainder <= trial[9:0];
            ratio     <= {ratio[DIVIDEND_BITS-2:0], 1'b0};
          end
          if (step == '0) begin
            phase     <= MULTIPLY;
            total     <= TOTAL_BITS'(c2);
            last_term <= 1'b0;
          end else begin
            step <= step - 1'b1;
          end
        end

        MULTIPLY:
          begin
            phase        <= ADD;
            step         <= STEP_BITS'(DIVIDEND_BITS - 1);
            multiplier   <= ratio;
            multiplicand <= PRODUCT_BITS'(total);
            product      <= '0;
          end

        // shift and add, one ratio bit a cycle, then the next coefficient
        ADD: begin
          if (multiplier[0])
            product <= product + multiplicand;
          multiplicand <= multiplicand <<< 1;
          multiplier   <= multiplier >> 1;
          if (step == '0)
            phase <= ROUND;
          else
            step <= step - 1'b1;
        end

        ROUND: begin
          total <= TOTAL_BITS'(scaled) + TOTAL_BITS'(coefficient);
          if (last_term) begin
            phase <= FINISH;
          end else begin
            phase     <= MULTIPLY;
            last_term <= 1'b1;
          end
        end

        FINISH: begin
          phase        <= LOOKUP;
          dc           <= dc_limited;
          lookup_start <= 1'b1;
        end

        LOOKUP:
          if (lookup_done) begin
            phase <= IDLE;
            done  <= 1'b1;
          end

        default: phase <= IDLE;
      endcase
    end

  // ----------------------------------------------------------------------------------------
  // Result in whole ps, limited to the register width
  // ----------------------------------------------------------------------------------------
  assign dc_limited = (rounded < 0)                       ? 16'h0000 :
                      (rounded > TOTAL_BITS'(16'hffff)) ? 16'hffff : rounded[15:0];

  band_lookup u_band_lookup (
    .clock   (clock),
    .reset_n (reset_n),
    .start   (lookup_start),
    .n       (n),
    .dc      (dc),
    .done    (lookup_done),
    .code    (code)
  );

endmodule
