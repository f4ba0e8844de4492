// ==========================================================================================
// mapper.sv  sensor ratio and Dc by Horner's rule
// ==========================================================================================
module mapper (
  input  logic               clock,
  input  logic               reset_n,
  input  logic               start,
  input  logic [9:0]         nr,
  input  logic signed [28:0] c0,
  input  logic signed [28:0] c1,
  input  logic signed [28:0] c2,
  output logic               done,
  output logic [15:0]        dc
);

  `include "pll_ctrl_params.svh"

  // The calibrator maps no Nr below NR_LOW, so the ratio stays below one half and fits
  // RATIO_WIDTH bits. A Horner step then adds less than half a total to a coefficient, and
  // one bit over the coefficient width holds every total for any written coefficients.
  localparam int                       TOTAL_BITS      = COEFFICIENT_WIDTH + 1;
  localparam int                       STEP_BITS       = $clog2(RATIO_BITS);
  localparam logic [DIVIDEND_BITS-1:0] DIVIDEND        = DIVIDEND_BITS'(SENSOR_NC) << RATIO_BITS;
  localparam logic [RATIO_WIDTH-1:0]   DIVIDEND_LOW    = DIVIDEND[RATIO_WIDTH-1:0];
  localparam logic [9:0]               REMAINDER_START = 10'(DIVIDEND >> RATIO_WIDTH);

  typedef enum logic [1:0] {IDLE, DIVIDE, ADD, ROUND} phase_t;

  phase_t                       phase;
  logic [STEP_BITS-1:0]         step;
  logic                         last_term;
  logic [RATIO_WIDTH-1:0]       ratio;
  logic [RATIO_BITS-1:0]        multiplier;
  logic [9:0]                   remainder;
  logic [10:0]                  trial;
  logic                         fits;
  logic signed [TOTAL_BITS-1:0] total;
  logic signed [TOTAL_BITS-1:0] product;
  logic signed [TOTAL_BITS-1:0] addend;
  logic signed [TOTAL_BITS:0]   sum;
  logic signed [TOTAL_BITS-1:0] biased;
  logic signed [TOTAL_BITS-1:0] rounded;
  logic signed [28:0]           coefficient;

  // one adder serves the shift and add and the coefficient of each Horner step
  assign trial       = {remainder, DIVIDEND_LOW[step]};
  assign fits        = (trial >= {1'b0, nr});
  assign multiplier  = RATIO_BITS'(ratio);
  assign coefficient = last_term ? c0 : c1;
  assign addend      = (phase == ROUND)  ? TOTAL_BITS'(coefficient) :
                       multiplier[step]  ? total                    : '0;
  assign sum         = (TOTAL_BITS + 1)'(product) + (TOTAL_BITS + 1)'(addend);
  assign biased      = total + TOTAL_BITS'(1 << (COEFFICIENT_BITS - 1));
  assign rounded     = biased >>> COEFFICIENT_BITS;

  // ----------------------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------------------
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      phase     <= IDLE;
      step      <= '0;
      last_term <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;

      case (phase)
        IDLE:
          if (start) begin
            phase <= DIVIDE;
            step  <= STEP_BITS'(RATIO_WIDTH - 1);
          end

        DIVIDE:
          if (step == '0) begin
            phase     <= ADD;
            last_term <= 1'b0;
          end else begin
            step <= step - 1'b1;
          end

        ADD:
          if (step == STEP_BITS'(RATIO_BITS - 1)) begin
            phase <= ROUND;
          end else begin
            step <= step + 1'b1;
          end

        ROUND: begin
          step <= '0;
          if (last_term) begin
            phase <= IDLE;
            done  <= 1'b1;
          end else begin
            phase     <= ADD;
            last_term <= 1'b1;
          end
        end

        default: phase <= IDLE;
      endcase
    end

  // ----------------------------------------------------------------------------------------
  // Datapath
  // ----------------------------------------------------------------------------------------
  // These registers are loaded before they are read in every pass, so they have no reset.
  always_ff @(posedge clock)
    case (phase)
      IDLE: begin
        ratio     <= '0;
        remainder <= REMAINDER_START;
      end

      // restoring division of SENSOR_NC << RATIO_BITS by Nr, one quotient bit a cycle,
      // from the remainder that the upper dividend bits leave
      DIVIDE: begin
        remainder <= fits ? 10'(trial - {1'b0, nr}) : trial[9:0];
        ratio     <= {ratio[RATIO_WIDTH-2:0], fits};
        product   <= '0;
        if (step == '0)
          total <= TOTAL_BITS'(c2);
      end

      // Shift and add from the low ratio bit, halving the sum each cycle. The bits shifted
      // out are dropped, which still leaves floor(total * ratio / 2^RATIO_BITS) at the end.
      ADD:
        product <= sum[TOTAL_BITS:1];

      ROUND: begin
        total   <= sum[TOTAL_BITS-1:0];
        product <= '0;
      end

      default: ;
    endcase

  // ----------------------------------------------------------------------------------------
  // Result in whole ps, limited to the register width
  // ----------------------------------------------------------------------------------------
  // Dc follows the total, which holds from done until the next start.
  assign dc = (rounded < 0)                     ? 16'h0000 :
              (rounded > TOTAL_BITS'(16'hffff)) ? 16'hffff : rounded[15:0];

endmodule
