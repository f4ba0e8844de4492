// ==========================================================================================
// pll_ctrl.sv  control logic of the PLL
// ==========================================================================================
module pll_ctrl (
  input  logic        RSTN,
  input  logic        REF,
  input  logic        FB,
  input  logic        SCKC,
  input  logic        SCKR,
  input  logic        WLO,
  input  logic        WHI,
  input  logic [3:0]  ADDR,
  input  logic [31:0] WDATA,
  input  logic        WE,
  output logic [31:0] RDATA,
  output logic        EN,
  output logic        SEN,
  output logic        SRSTB,
  output logic        VCOEN,
  output logic [4:0]  BAND,
  output logic [3:0]  DIVSEL,
  output logic        PRE,
  output logic        GEAR,
  output logic        CPEN,
  output logic        DIVRSTB,
  output logic        WCK,
  output logic        LOCK,
  output logic        LOL,
  output logic        ERR
);

  // ----------------------------------------------------------------------------------------
  // Resets and enables
  // ----------------------------------------------------------------------------------------
  // EN and SEN come straight from RSTN and flops that reset high, because SCKC runs only
  // once the sensor is enabled. The sensor domains are held in reset while SEN is low, so
  // every calibration starts with its own enable wait.
  logic ref_reset_n;
  logic fb_reset_n;
  logic sckc_reset_n;
  logic sckr_reset_n;
  logic config_reset_n;
  logic sensor_on;
  logic missing;

  assign EN    = RSTN;
  assign SEN   = RSTN & (sensor_on | missing);
  assign SRSTB = SEN;

  reset_sync u_ref_reset    (.clock(REF),  .reset_in_n(RSTN), .reset_n(ref_reset_n));
  reset_sync u_fb_reset     (.clock(FB),   .reset_in_n(RSTN), .reset_n(fb_reset_n));
  reset_sync u_config_reset (.clock(SCKC), .reset_in_n(RSTN), .reset_n(config_reset_n));
  reset_sync u_sckc_reset   (.clock(SCKC), .reset_in_n(SEN),  .reset_n(sckc_reset_n));
  reset_sync u_sckr_reset   (.clock(SCKR), .reset_in_n(SEN),  .reset_n(sckr_reset_n));

  // ----------------------------------------------------------------------------------------
  // Register block
  // ----------------------------------------------------------------------------------------
  logic [3:0]         state_code;
  logic               lock_flag;
  logic               lol_flag;
  logic               err_flag;
  logic               calibrated;
  logic               stepped;
  logic [2:0]         cause;
  logic [2:0]         cause_read;
  logic [4:0]         band;
  logic [9:0]         nr;
  logic [15:0]        dc;
  logic               reacquire;
  logic               recalibrate;
  logic [4:0]         n;
  logic               n_written;
  logic               override;
  logic [4:0]         override_code;
  logic               band_written;
  logic               coefficient_written;
  logic signed [28:0] c0;
  logic signed [28:0] c1;
  logic signed [28:0] c2;

  regs u_regs (
    .clock               (REF),
    .reset_n             (ref_reset_n),
    .addr                (ADDR),
    .wdata               (WDATA),
    .we                  (WE),
    .rdata               (RDATA),
    .state               (state_code),
    .lock                (LOCK),
    .lol                 (LOL),
    .err                 (ERR),
    .calibrated          (calibrated),
    .stepped             (stepped),
    .cause               (cause_read),
    .band                (band),
    .nr                  (nr),
    .dc                  (dc),
    .reacquire           (reacquire),
    .recalibrate         (recalibrate),
    .n                   (n),
    .n_written           (n_written),
    .override            (override),
    .override_code       (override_code),
    .band_written        (band_written),
    .coefficient_written (coefficient_written),
    .c0                  (c0),
    .c1                  (c1),
    .c2                  (c2)
  );

  // ----------------------------------------------------------------------------------------
  // Sensor count and calibration on SCKC and SCKR
  // ----------------------------------------------------------------------------------------
  logic               hold;
  logic               hold_sckc;
  logic               accept;
  logic               changing;
  logic [4:0]         n_sckc;
  logic signed [28:0] c0_sckc;
  logic signed [28:0] c1_sckc;
  logic signed [28:0] c2_sckc;
  logic               count_start;
  logic               count_abort;
  logic               counting;
  logic               count_done;
  logic [9:0]         count_nr;
  logic               count_overrun;
  logic               sckr_stopped;
  logic               sckc_stopped;
  logic               valid;
  logic               acknowledge;
  logic               sensor_error;
  logic [9:0]         result_nr;
  logic [15:0]        result_dc;
  logic [4:0]         result_code;
  logic [4:0]         result_n;
  logic [2:0]         result_cause;

  config_cross u_config_cross (
    .ref_clock    (REF),
    .ref_reset_n  (ref_reset_n),
    .written      (coefficient_written | n_written),
    .n            (n),
    .c0           (c0),
    .c1           (c1),
    .c2           (c2),
    .sckc         (SCKC),
    .sckc_reset_n (config_reset_n),
    .accept       (accept),
    .changing     (changing),
    .n_sckc       (n_sckc),
    .c0_sckc      (c0_sckc),
    .c1_sckc      (c1_sckc),
    .c2_sckc      (c2_sckc)
  );

  sync_bit u_hold_sync (.clock(SCKC), .reset_n(sckc_reset_n), .d(hold), .q(hold_sckc));

  sensor_count u_sensor_count (
    .sckc         (SCKC),
    .sckc_reset_n (sckc_reset_n),
    .start        (count_start),
    .abort        (count_abort),
    .counting     (counting),
    .done         (count_done),
    .nr           (count_nr),
    .overrun      (count_overrun),
    .sckr_stopped (sckr_stopped),
    .sckr         (SCKR),
    .sckr_reset_n (sckr_reset_n),
    .sckc_stopped (sckc_stopped)
  );

  calibrator u_calibrator (
    .clock              (SCKC),
    .reset_n            (sckc_reset_n),
    .hold               (hold_sckc),
    .n                  (n_sckc),
    .c0                 (c0_sckc),
    .c1                 (c1_sckc),
    .c2                 (c2_sckc),
    .changing           (changing),
    .accept             (accept),
    .count_start        (count_start),
    .count_abort        (count_abort),
    .count_done         (count_done),
    .count_nr           (count_nr),
    .count_overrun      (count_overrun),
    .count_sckr_stopped (sckr_stopped),
    .valid              (valid),
    .acknowledge        (acknowledge),
    .error              (sensor_error),
    .result_nr          (result_nr),
    .result_dc          (result_dc),
    .result_code        (result_code),
    .result_n           (result_n),
    .result_cause       (result_cause)
  );

  // ----------------------------------------------------------------------------------------
  // Crossings into REF
  // ----------------------------------------------------------------------------------------
  // The result bundle needs no synchroniser of its own: it is held from the acknowledge
  // until the sensor domain is reset.
  logic valid_ref;
  logic acknowledge_ref;
  logic sckc_stopped_ref;
  logic outage_ref;
  logic wlo_ref;
  logic whi_ref;

  sync_bit u_valid_sync        (.clock(REF), .reset_n(ref_reset_n), .d(valid),        .q(valid_ref));
  sync_bit u_acknowledge_sync  (.clock(REF), .reset_n(ref_reset_n), .d(acknowledge),  .q(acknowledge_ref));
  sync_bit u_sckc_stopped_sync (.clock(REF), .reset_n(ref_reset_n), .d(sckc_stopped), .q(sckc_stopped_ref));
  sync_bit u_outage_sync       (.clock(REF), .reset_n(ref_reset_n), .d(missing),      .q(outage_ref));
  sync_bit u_wlo_sync          (.clock(REF), .reset_n(ref_reset_n), .d(WLO),          .q(wlo_ref));
  sync_bit u_whi_sync          (.clock(REF), .reset_n(ref_reset_n), .d(WHI),          .q(whi_ref));

  // ----------------------------------------------------------------------------------------
  // Sequencer, REF look-up, band step and lock detector
  // ----------------------------------------------------------------------------------------
  logic       missing_clear;
  logic       lookup_start;
  logic       lookup_done;
  logic [4:0] lookup_code;
  logic       step_start;
  logic       step_stop;
  logic       sample;
  logic       searching;
  logic       gear;
  logic       in_window;
  logic       step;
  logic       fail;
  logic [4:0] next_band;
  logic       lock_enable;
  logic       lock_seen;
  logic       lost;
  logic       pre;
  logic       cpen;
  logic       divrstb;
  logic       wck;

  sequencer u_sequencer (
    .clock         (REF),
    .reset_n       (ref_reset_n),
    .valid         (valid_ref),
    .acknowledge   (acknowledge_ref),
    .sckc_stopped  (sckc_stopped_ref),
    .result_nr     (result_nr),
    .result_dc     (result_dc),
    .result_code   (result_code),
    .result_n      (result_n),
    .result_cause  (result_cause),
    .hold          (hold),
    .sensor_on     (sensor_on),
    .outage        (outage_ref),
    .missing_clear (missing_clear),
    .n             (n),
    .n_written     (n_written),
    .reacquire     (reacquire),
    .recalibrate   (recalibrate),
    .override      (override),
    .override_code (override_code),
    .band_written  (band_written),
    .lookup_start  (lookup_start),
    .lookup_done   (lookup_done),
    .lookup_code   (lookup_code),
    .step_start    (step_start),
    .step_stop     (step_stop),
    .sample        (sample),
    .searching     (searching),
    .in_window     (in_window),
    .step          (step),
    .fail          (fail),
    .next_band     (next_band),
    .lock_enable   (lock_enable),
    .lock_seen     (lock_seen),
    .lost          (lost),
    .pre           (pre),
    .cpen          (cpen),
    .divrstb       (divrstb),
    .wck           (wck),
    .lock          (lock_flag),
    .lol           (lol_flag),
    .err           (err_flag),
    .state_code    (state_code),
    .cause         (cause),
    .calibrated    (calibrated),
    .stepped       (stepped),
    .band          (band),
    .nr            (nr),
    .dc            (dc)
  );

  band_lookup u_band_lookup (
    .clock   (REF),
    .reset_n (ref_reset_n),
    .start   (lookup_start),
    .n       (n),
    .dc      (dc),
    .done    (lookup_done),
    .code    (lookup_code)
  );

  band_step u_band_step (
    .clock     (REF),
    .reset_n   (ref_reset_n),
    .start     (step_start),
    .stop      (step_stop),
    .sample    (sample),
    .wlo       (wlo_ref),
    .whi       (whi_ref),
    .band      (band),
    .gear      (gear),
    .searching (searching),
    .in_window (in_window),
    .step      (step),
    .fail      (fail),
    .next_band (next_band)
  );

  lock_detect u_lock_detect (
    .ref_clock     (REF),
    .ref_reset_n   (ref_reset_n),
    .ref_level     (REF),
    .enable        (lock_enable),
    .missing_clear (missing_clear),
    .lock          (lock_seen),
    .lost          (lost),
    .fb            (FB),
    .fb_reset_n    (fb_reset_n),
    .missing       (missing)
  );

  // ----------------------------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------------------------
  // STATUS shows a sensor error before REF has taken it, so that the cause can be read
  // while REF is absent. Both sensor flags are static once ERR is high.
  assign cause_read = err_flag     ? cause        :
                      sensor_error ? result_cause :
                      sckc_stopped ? 3'd3         : 3'd0;

  // A missing REF and an error act here as well, because the REF domain is frozen in an
  // outage and a sensor error may come while REF is absent.
  assign ERR     = err_flag | sensor_error | sckc_stopped;
  assign PRE     = pre | missing | ERR;
  assign CPEN    = cpen & ~missing & ~ERR;
  assign GEAR    = gear & ~missing & ~ERR;
  assign DIVRSTB = divrstb;
  assign WCK     = wck;
  assign LOCK    = lock_flag & ~missing;
  assign LOL     = lol_flag | missing;
  assign VCOEN   = ~counting;
  assign BAND    = band;
  assign DIVSEL  = n[4:1];

endmodule
