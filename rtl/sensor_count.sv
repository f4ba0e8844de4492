// ==========================================================================================
// sensor_count.sv  Nr count against a 64-period SCKC window
// ==========================================================================================
module sensor_count (
  input  logic       sckc,
  input  logic       sckc_reset_n,
  input  logic       start,
  input  logic       abort,
  output logic       counting,
  output logic       done,
  output logic [9:0] nr,
  output logic       overrun,
  output logic       sckr_stopped,

  input  logic       sckr,
  input  logic       sckr_reset_n,
  output logic       sckc_stopped
);

  `include "pll_ctrl_params.svh"

  localparam int WAIT_BITS = $clog2(SCKR_TIMEOUT_SCKC + 1);
  localparam int IDLE_BITS = $clog2(SCKC_TIMEOUT_SCKR + 1);
  localparam int SPAN_BITS = $clog2(SENSOR_NC);

  typedef enum logic [1:0] {IDLE, FLUSH, WINDOW, DRAIN} phase_t;

  phase_t               phase;
  logic                 run;
  logic                 seen;
  logic                 toggle;
  logic [SPAN_BITS-1:0] periods;
  logic [WAIT_BITS-1:0] waited;
  logic                 active;
  logic                 active_sync;
  logic                 run_sync;
  logic                 toggle_sync;
  logic                 toggle_last;
  logic [IDLE_BITS-1:0] idle;
  logic [9:0]           count;
  logic                 count_over;

  // ----------------------------------------------------------------------------------------
  // Control sensor side
  // ----------------------------------------------------------------------------------------
  sync_bit u_active_sync (.clock(sckc), .reset_n(sckc_reset_n), .d(active), .q(active_sync));

  always_ff @(posedge sckc or negedge sckc_reset_n)
    if (!sckc_reset_n) begin
      phase        <= IDLE;
      run          <= 1'b0;
      seen         <= 1'b0;
      counting     <= 1'b0;
      done         <= 1'b0;
      toggle       <= 1'b0;
      periods      <= '0;
      waited       <= '0;
      nr           <= '0;
      overrun      <= 1'b0;
      sckr_stopped <= 1'b0;
    end else begin
      done   <= 1'b0;
      toggle <= ~toggle;

      case (phase)
        IDLE:
          if (start) begin
            phase    <= FLUSH;
            counting <= 1'b1;
            waited   <= '0;
          end

        // the previous count must have stopped before the window opens
        FLUSH:
          if (abort) begin
            phase    <= IDLE;
            counting <= 1'b0;
          end else if (!active_sync) begin
            phase   <= WINDOW;
            run     <= 1'b1;
            seen    <= 1'b0;
            periods <= '0;
          end else if (waited == WAIT_BITS'(SCKR_TIMEOUT_SCKC)) begin
            phase        <= IDLE;
            counting     <= 1'b0;
            sckr_stopped <= 1'b1;
            done         <= 1'b1;
          end else begin
            waited <= waited + 1'b1;
          end

        WINDOW: begin
          seen <= seen | active_sync;
          if (abort) begin
            phase    <= IDLE;
            run      <= 1'b0;
            counting <= 1'b0;
          end else if (periods == SPAN_BITS'(SENSOR_NC - 1)) begin
            phase  <= DRAIN;
            run    <= 1'b0;
            waited <= '0;
          end else begin
            periods <= periods + 1'b1;
          end
        end

        // the count is held once SCKR has seen the stop
        DRAIN:
          if (!active_sync || waited == WAIT_BITS'(SCKR_TIMEOUT_SCKC)) begin
            phase        <= IDLE;
            counting     <= 1'b0;
            nr           <= count;
            overrun      <= count_over;
            sckr_stopped <= active_sync || !seen;
            done         <= 1'b1;
          end else begin
            waited <= waited + 1'b1;
          end

        default: phase <= IDLE;
      endcase
    end

  // ----------------------------------------------------------------------------------------
  // Reference sensor side
  // ----------------------------------------------------------------------------------------
  sync_bit u_run_sync (.clock(sckr), .reset_n(sckr_reset_n), .d(run), .q(run_sync));

  always_ff @(posedge sckr or negedge sckr_reset_n)
    if (!sckr_reset_n) begin
      active     <= 1'b0;
      count      <= '0;
      count_over <= 1'b0;
    end else begin
      active <= run_sync;
      if (run_sync) begin
        if (!active) begin
          count      <= 10'd1;
          count_over <= 1'b0;
        end else if (&count) begin
          count_over <= 1'b1;
        end else begin
          count <= count + 1'b1;
        end
      end
    end

  // SCKC activity monitor
  sync_bit u_toggle_sync (.clock(sckr), .reset_n(sckr_reset_n), .d(toggle), .q(toggle_sync));

  always_ff @(posedge sckr or negedge sckr_reset_n)
    if (!sckr_reset_n) begin
      toggle_last  <= 1'b0;
      idle         <= '0;
      sckc_stopped <= 1'b0;
    end else begin
      toggle_last <= toggle_sync;
      if (toggle_sync != toggle_last)
        idle <= '0;
      else if (idle == IDLE_BITS'(SCKC_TIMEOUT_SCKR))
        sckc_stopped <= 1'b1;
      else
        idle <= idle + 1'b1;
    end

endmodule
