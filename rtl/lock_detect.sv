// ==========================================================================================
// lock_detect.sv  lock from FB cycle count, missing REF on FB
// ==========================================================================================
module lock_detect (
  input  logic ref_clock,
  input  logic ref_reset_n,
  input  logic ref_level,
  input  logic enable,
  input  logic missing_clear,
  output logic lock,
  output logic lost,

  input  logic fb,
  input  logic fb_reset_n,
  output logic missing
);

  `include "pll_ctrl_params.svh"

  localparam int GRAY_BITS   = 8;
  localparam int WINDOW_BITS = $clog2(LOCK_WINDOW_REF);
  localparam int GOOD_BITS   = $clog2(LOCK_WINDOWS + 1);
  localparam int EDGE_BITS   = $clog2(MISSING_REF_FB + 1);

  // ----------------------------------------------------------------------------------------
  // FB edge count, Gray coded for the crossing
  // ----------------------------------------------------------------------------------------
  logic [GRAY_BITS-1:0] fb_count;
  logic [GRAY_BITS-1:0] fb_next;
  logic [GRAY_BITS-1:0] fb_gray;

  assign fb_next = fb_count + 1'b1;

  always_ff @(posedge fb or negedge fb_reset_n)
    if (!fb_reset_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_next;
      fb_gray  <= fb_next ^ (fb_next >> 1);
    end

  // ----------------------------------------------------------------------------------------
  // Missing REF
  // ----------------------------------------------------------------------------------------
  // Each counter is held clear by one level of REF, so a REF stuck at either level lets
  // one of them reach MISSING_REF_FB. REF drives the clears directly because the REF
  // domain stops with it. Their release is asynchronous to FB and costs at most one count.
  // The flag is cleared from REF once that domain has taken over the outputs.
  logic [EDGE_BITS-1:0] low_edges;
  logic [EDGE_BITS-1:0] high_edges;
  logic                 clear_low;
  logic                 clear_high;
  logic                 clear_flag;

  assign clear_low  = ref_level | ~fb_reset_n;
  assign clear_high = ~ref_level | ~fb_reset_n;
  assign clear_flag = missing_clear | ~fb_reset_n;

  always_ff @(posedge fb or posedge clear_low)
    if (clear_low)
      low_edges <= '0;
    else if (low_edges != EDGE_BITS'(MISSING_REF_FB))
      low_edges <= low_edges + 1'b1;

  always_ff @(posedge fb or posedge clear_high)
    if (clear_high)
      high_edges <= '0;
    else if (high_edges != EDGE_BITS'(MISSING_REF_FB))
      high_edges <= high_edges + 1'b1;

  always_ff @(posedge fb or posedge clear_flag)
    if (clear_flag)
      missing <= 1'b0;
    else if (low_edges == EDGE_BITS'(MISSING_REF_FB - 1) || high_edges == EDGE_BITS'(MISSING_REF_FB - 1))
      missing <= 1'b1;

  // ----------------------------------------------------------------------------------------
  // Cycle slip of FB against REF, one window at a time
  // ----------------------------------------------------------------------------------------
  logic [GRAY_BITS-1:0]   gray_sync;
  logic [GRAY_BITS-1:0]   fb_seen;
  logic [GRAY_BITS-1:0]   fb_last;
  logic [GRAY_BITS-1:0]   fb_window;
  logic [WINDOW_BITS-1:0] window;
  logic [GOOD_BITS-1:0]   good;
  logic signed [9:0]      slip;
  logic signed [9:0]      slip_next;

  sync_bit #(.WIDTH(GRAY_BITS)) u_gray_sync (.clock(ref_clock), .reset_n(ref_reset_n), .d(fb_gray), .q(gray_sync));

  function automatic logic [GRAY_BITS-1:0] gray_to_binary(input logic [GRAY_BITS-1:0] gray);
    gray_to_binary[GRAY_BITS-1] = gray[GRAY_BITS-1];
    for (int bit_index = GRAY_BITS - 2; bit_index >= 0; bit_index--)
      gray_to_binary[bit_index] = gray_to_binary[bit_index + 1] ^ gray[bit_index];
  endfunction

  assign fb_seen   = gray_to_binary(gray_sync);
  assign fb_window = fb_seen - fb_last;
  assign slip_next = slip + 10'($signed(fb_window - GRAY_BITS'(LOCK_WINDOW_REF)));

  // A slip of one cycle is the sampling uncertainty of the count, so lock needs
  // LOCK_WINDOWS windows in a row within one cycle and clears at two. The count is taken
  // while the detector is off, so the first window after enable already counts.
  always_ff @(posedge ref_clock or negedge ref_reset_n)
    if (!ref_reset_n) begin
      window  <= '0;
      fb_last <= '0;
      good    <= '0;
      slip    <= '0;
      lock    <= 1'b0;
      lost    <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (!enable) begin
        window  <= '0;
        fb_last <= fb_seen;
        good    <= '0;
        slip    <= '0;
        lock    <= 1'b0;
      end else begin
        window <= window + 1'b1;
        if (window == WINDOW_BITS'(LOCK_WINDOW_REF - 1)) begin
          window  <= '0;
          fb_last <= fb_seen;
          if (slip_next >= -10'sd1 && slip_next <= 10'sd1) begin
            slip <= slip_next;
            if (good == GOOD_BITS'(LOCK_WINDOWS - 1))
              lock <= 1'b1;
            else
              good <= good + 1'b1;
          end else begin
            slip <= '0;
            good <= '0;
            if (lock) begin
              lock <= 1'b0;
              lost <= 1'b1;
            end
          end
        end
      end
    end

endmodule
