// ==========================================================================================
// sequencer.sv  start-up, acquisition and recovery on REF
// ==========================================================================================
module sequencer (
  input  logic        clock,
  input  logic        reset_n,

  input  logic        valid,
  input  logic        acknowledge,
  input  logic        sckc_stopped,
  input  logic [9:0]  result_nr,
  input  logic [15:0] result_dc,
  input  logic [4:0]  result_code,
  input  logic [4:0]  result_n,
  input  logic [2:0]  result_cause,
  output logic        hold,
  output logic        sensor_on,

  input  logic        outage,
  output logic        missing_clear,

  input  logic [4:0]  n,
  input  logic        n_written,
  input  logic        reacquire,
  input  logic        recalibrate,
  input  logic        override,
  input  logic [4:0]  override_code,
  input  logic        band_written,

  output logic        lookup_start,
  input  logic        lookup_done,
  input  logic [4:0]  lookup_code,

  output logic        step_start,
  output logic        step_stop,
  output logic        sample,
  input  logic        searching,
  input  logic        in_window,
  input  logic        step,
  input  logic        fail,
  input  logic [4:0]  next_band,

  output logic        lock_enable,
  input  logic        lock_seen,
  input  logic        lost,

  output logic        pre,
  output logic        cpen,
  output logic        divrstb,
  output logic        wck,
  output logic        lock,
  output logic        lol,
  output logic        err,
  output logic [3:0]  state_code,
  output logic [2:0]  cause,
  output logic        calibrated,
  output logic        stepped,
  output logic [4:0]  band,
  output logic [9:0]  nr,
  output logic [15:0] dc
);

  `include "pll_ctrl_params.svh"

  // ----------------------------------------------------------------------------------------
  // States and causes as read in STATUS
  // ----------------------------------------------------------------------------------------
  typedef enum logic [3:0] {
    RESTART   = 4'd0,
    CALIBRATE = 4'd1,
    LOOKUP    = 4'd2,
    SETTLE    = 4'd3,
    ACQUIRE   = 4'd4,
    CHECK     = 4'd5,
    LOCK_WAIT = 4'd6,
    LOCKED    = 4'd7,
    FAILED    = 4'd8
  } state_t;

  localparam logic [2:0] CAUSE_NONE    = 3'd0;
  localparam logic [2:0] CAUSE_SCKC    = 3'd3;
  localparam logic [2:0] CAUSE_STEP    = 3'd5;
  localparam logic [2:0] CAUSE_TIMEOUT = 3'd6;
  localparam int COUNT_MAX  = (CALIBRATION_TIMEOUT_REF > PRESET_SETTLE_REF) ? CALIBRATION_TIMEOUT_REF
                                                                            : PRESET_SETTLE_REF;
  localparam int COUNT_BITS = $clog2(COUNT_MAX + 1);

  state_t                state;
  state_t                next;
  logic [COUNT_BITS-1:0] count;
  logic                  restart_count;
  logic                  capture;
  logic                  lookup_go;
  logic                  error_go;
  logic [2:0]            error_cause;
  logic                  sensor_drop;
  logic                  settle_needed;
  logic                  settle_set;
  logic                  took_over;
  logic [2:0]            wck_phase;
  logic                  released;
  logic                  released_next;
  logic                  band_step_taken;

  function automatic logic is_released(input state_t value);
    return value == CHECK || value == LOCK_WAIT || value == LOCKED;
  endfunction

  assign state_code    = state;
  assign released      = is_released(state);
  assign released_next = is_released(next);
  assign wck           = wck_phase[2];
  assign step_start    = (state == ACQUIRE && next == CHECK);
  assign step_stop     = !released_next;

  // WLO and WHI from the WCK edge three REF cycles back are out of their synchronisers
  assign sample        = (wck_phase == 3'd6);

  // ----------------------------------------------------------------------------------------
  // Next state
  // ----------------------------------------------------------------------------------------
  always_comb begin
    next            = state;
    restart_count   = 1'b0;
    capture         = 1'b0;
    lookup_go       = 1'b0;
    error_go        = 1'b0;
    error_cause     = CAUSE_NONE;
    sensor_drop     = 1'b0;
    settle_set      = 1'b0;
    band_step_taken = 1'b0;

    if (outage) begin
      // REF is back after an outage, and the calibration that ran meanwhile is taken
      if (state != FAILED && state != CALIBRATE)
        next = CALIBRATE;
    end else if (recalibrate) begin
      next          = RESTART;
      restart_count = 1'b1;
    end else if (reacquire && state != FAILED) begin
      // a released loop has left VPRESET, so the preset is settled again first
      if (released)
        next = SETTLE;
      else
        next = ACQUIRE;
      restart_count = 1'b1;
      sensor_drop   = (state == RESTART || state == CALIBRATE);
    end else if (n_written && calibrated && state != RESTART && state != CALIBRATE && state != FAILED) begin
      if (!override)
        next = LOOKUP;
      else if (state != ACQUIRE)
        next = SETTLE;
      lookup_go     = !override;
      settle_set    = (state != ACQUIRE);
      restart_count = 1'b1;
    end else begin
      case (state)
        RESTART:
          if (count >= COUNT_BITS'(SENSOR_OFF_REF) && !valid && !acknowledge)
            next = CALIBRATE;

        CALIBRATE:
          if (sckc_stopped) begin
            error_go    = 1'b1;
            error_cause = CAUSE_SCKC;
          end else if (hold && acknowledge) begin
            capture = 1'b1;
            if (result_cause != CAUSE_NONE) begin
              error_go    = 1'b1;
              error_cause = result_cause;
            end else if (!override && result_n != n) begin
              next      = LOOKUP;
              lookup_go = 1'b1;
            end else begin
              next = ACQUIRE;
            end
          end else if (count == COUNT_BITS'(CALIBRATION_TIMEOUT_REF)) begin
            error_go    = 1'b1;
            error_cause = CAUSE_TIMEOUT;
          end

        LOOKUP:
          if (lookup_done && settle_needed)
            next = SETTLE;
          else if (lookup_done)
            next = ACQUIRE;

        SETTLE:
          if (count == COUNT_BITS'(PRESET_SETTLE_REF - 1))
            next = ACQUIRE;

        // the loop is released on the edge after REF_EDGES_BEFORE_RELEASE edges
        ACQUIRE:
          if (count == COUNT_BITS'(REF_EDGES_BEFORE_RELEASE))
            next = CHECK;

        CHECK:
          if (fail) begin
            error_go    = 1'b1;
            error_cause = CAUSE_STEP;
          end else if (step) begin
            band_step_taken = 1'b1;
          end else if (in_window) begin
            next = LOCK_WAIT;
          end

        // LOCK waits for the band search to end, since it can still step
        LOCK_WAIT:
          if (fail) begin
            error_go    = 1'b1;
            error_cause = CAUSE_STEP;
          end else if (step) begin
            band_step_taken = 1'b1;
            next            = CHECK;
          end else if (lock_seen && !searching) begin
            next = LOCKED;
          end

        LOCKED:
          if (lost)
            next = RESTART;

        default: ;
      endcase
      if (error_go)
        next = FAILED;
    end
  end

  // ----------------------------------------------------------------------------------------
  // State, count and loop controls
  // ----------------------------------------------------------------------------------------
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state         <= CALIBRATE;
      count         <= '0;
      pre           <= 1'b1;
      cpen          <= 1'b0;
      divrstb       <= 1'b0;
      wck_phase     <= '0;
      lock          <= 1'b0;
      lock_enable   <= 1'b0;
      lookup_start  <= 1'b0;
      settle_needed <= 1'b0;
    end else begin
      state <= next;
      if (next != state || restart_count)
        count <= '0;
      else if (count != '1)
        count <= count + 1'b1;

      pre          <= !released_next;
      cpen         <= released_next;
      divrstb      <= released_next;
      // WCK restarts with a step, so that the first read after it comes from a fresh edge.
      // It stops once the band search has stopped reading, because each comparator edge
      // kicks VCTRL by about 0.24 mV and would modulate the output at fref/8.
      if (!released_next || next == LOCKED || (next == LOCK_WAIT && !searching))
        wck_phase <= 3'd0;
      else if (band_step_taken)
        wck_phase <= 3'd1;
      else
        wck_phase <= wck_phase + 1'b1;
      lock         <= (next == LOCKED);
      // the lock windows are counted only after the gear and the reads have ended
      lock_enable  <= (next == LOCK_WAIT && !searching) || next == LOCKED;
      lookup_start <= lookup_go;

      if (settle_set)
        settle_needed <= 1'b1;
      else if (capture || next == ACQUIRE)
        settle_needed <= 1'b0;
    end

  // ----------------------------------------------------------------------------------------
  // Sensor handshake and outage hand-back
  // ----------------------------------------------------------------------------------------
  // The flag that forces the outputs in an outage is cleared one cycle after this domain
  // has driven the same values, so that CPEN can't pulse high between the two.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      sensor_on     <= 1'b1;
      hold          <= 1'b0;
      took_over     <= 1'b0;
      missing_clear <= 1'b0;
    end else begin
      took_over     <= outage;
      missing_clear <= outage && took_over;

      case (next)
        RESTART:                 sensor_on <= 1'b0;
        CALIBRATE:               sensor_on <= 1'b1;
        LOOKUP, SETTLE, ACQUIRE: sensor_on <= sensor_on && !sensor_drop;
        FAILED:                  sensor_on <= sensor_on;
        default:                 sensor_on <= 1'b0;
      endcase

      if (next == RESTART || released_next || sensor_drop || (outage && state != CALIBRATE))
        hold <= 1'b0;
      else if (state == CALIBRATE && valid)
        hold <= 1'b1;
    end

  // ----------------------------------------------------------------------------------------
  // Results, band code and flags
  // ----------------------------------------------------------------------------------------
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      band       <= 5'(BAND_RESET);
      nr         <= '0;
      dc         <= '0;
      calibrated <= 1'b0;
      stepped    <= 1'b0;
      lol        <= 1'b0;
      err        <= 1'b0;
      cause      <= CAUSE_NONE;
    end else begin
      if (capture) begin
        nr         <= result_nr;
        dc         <= result_dc;
        calibrated <= (result_cause == CAUSE_NONE);
        if (result_cause == CAUSE_NONE && !override)
          band <= result_code;
      end
      if (state == LOOKUP && lookup_done)
        band <= lookup_code;
      if (band_step_taken)
        band <= next_band;
      if (band_written && override)
        band <= override_code;
      else if (capture && override)
        band <= override_code;

      if (next == RESTART && state != RESTART)
        calibrated <= 1'b0;

      if (state == ACQUIRE && next == CHECK)
        stepped <= 1'b0;
      else if (band_step_taken)
        stepped <= 1'b1;

      if (state == ACQUIRE && next == CHECK)
        lol <= 1'b0;
      else if (outage || (state == LOCKED && lost))
        lol <= 1'b1;

      if (recalibrate) begin
        err   <= 1'b0;
        cause <= CAUSE_NONE;
      end else if (error_go) begin
        err   <= 1'b1;
        cause <= error_cause;
      end
    end

endmodule
