// ==========================================================================================
// band_step.sv  fast-lock gear and window band search
// ==========================================================================================
module band_step (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic       stop,
  input  logic       sample,
  input  logic       wlo,
  input  logic       whi,
  input  logic [4:0] band,
  output logic       gear,
  output logic       searching,
  output logic       in_window,
  output logic       step,
  output logic       fail,
  output logic [4:0] next_band
);

  `include "pll_ctrl_params.svh"

  // Kept equal to model/plan.py by tests/test_rtl_bench.py
  localparam int STEP_CHECK_REF_CYCLES = 15;
  localparam int STEP_CODES_MAX        = 4;

  localparam int GEAR_BITS = $clog2(GEAR_REF_CYCLES + 1);
  localparam int READ_MAX  = (CHECK_REF_CYCLES > STEP_CHECK_REF_CYCLES) ? CHECK_REF_CYCLES : STEP_CHECK_REF_CYCLES;
  localparam int READ_BITS = $clog2(READ_MAX + 1);
  localparam int SIZE_BITS = $clog2(STEP_CODES_MAX + 1);

  logic [GEAR_BITS-1:0] gear_count;
  logic [READ_BITS-1:0] read_count;
  logic                 checking;
  logic                 watching;
  logic                 read;
  logic [SIZE_BITS-1:0] size;
  logic                 moved_up;
  logic                 moved_down;
  logic                 beyond;
  logic                 up;
  logic                 at_end;
  logic [5:0]           raised;
  logic [5:0]           lowered;
  logic                 gear_ending;

  assign searching   = checking || watching;
  assign gear_ending = gear && gear_count == GEAR_BITS'(GEAR_REF_CYCLES - 1);
  assign read        = sample && (watching || (checking && read_count == '0));

  // A higher code is a slower ring, so VCTRL above VHI calls for a lower code.
  assign beyond    = wlo ^ whi;
  assign up        = wlo;
  assign at_end    = up ? (band == 5'd31) : (band == 5'd0);
  assign raised    = 6'(band) + 6'(size);
  assign lowered   = 6'(band) - 6'(size);

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      gear       <= 1'b0;
      gear_count <= '0;
      read_count <= '0;
      checking   <= 1'b0;
      watching   <= 1'b0;
      size       <= SIZE_BITS'(1);
      moved_up   <= 1'b0;
      moved_down <= 1'b0;
      in_window  <= 1'b0;
      step       <= 1'b0;
      fail       <= 1'b0;
      next_band  <= '0;
    end else begin
      in_window <= 1'b0;
      step      <= 1'b0;
      fail      <= 1'b0;

      if (stop) begin
        gear     <= 1'b0;
        checking <= 1'b0;
        watching <= 1'b0;
      end else if (start) begin
        gear       <= 1'b1;
        gear_count <= '0;
        read_count <= READ_BITS'(CHECK_REF_CYCLES - 1);
        checking   <= 1'b1;
        watching   <= 1'b0;
        size       <= SIZE_BITS'(1);
        moved_up   <= 1'b0;
        moved_down <= 1'b0;
      end else begin
        // gear timing, and the reads end with the gear
        if (gear) begin
          if (gear_ending) begin
            gear     <= 1'b0;
            watching <= 1'b0;
          end else begin
            gear_count <= gear_count + 1'b1;
          end
        end
        if (read_count != '0)
          read_count <= read_count - 1'b1;

        // Samples are still read after VCTRL is first found inside, up to the gear's end,
        // because a preset far off can still be slewing VCTRL toward an edge at the first check.
        if (read) begin
          if (wlo && whi) begin
            checking <= 1'b0;
            watching <= 1'b0;
            fail     <= 1'b1;
          end else if (beyond) begin
            if (at_end || (up && moved_down) || (!up && moved_up)) begin
              checking <= 1'b0;
              watching <= 1'b0;
              fail     <= 1'b1;
            end else begin
              step        <= 1'b1;
              next_band   <= up ? ((raised > 6'd31) ? 5'd31 : raised[4:0])
                                : (lowered[5] ? 5'd0 : lowered[4:0]);
              moved_up    <= moved_up || up;
              moved_down  <= moved_down || !up;
              size        <= (2 * size >= STEP_CODES_MAX) ? SIZE_BITS'(STEP_CODES_MAX) : SIZE_BITS'(2 * size);
              gear        <= 1'b1;
              gear_count  <= '0;
              read_count  <= READ_BITS'(STEP_CHECK_REF_CYCLES - 1);
              checking    <= 1'b1;
              watching    <= 1'b0;
            end
          end else begin
            size <= SIZE_BITS'(1);
            if (checking) begin
              checking  <= 1'b0;
              watching  <= gear && !gear_ending;
              in_window <= 1'b1;
            end
          end
        end
      end
    end

endmodule
