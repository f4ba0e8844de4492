// =========================================================================================
// tb_reset.sv  unknown outputs of pll_ctrl from reset
// =========================================================================================
`timescale 1ps/1ps

module tb_reset;

  // -----------------------------------------------------------------------------------------
  // Clock periods and run length
  // -----------------------------------------------------------------------------------------
  localparam int REF_PS         = 4000;
  localparam int SCKC_PS        = 15616;
  localparam int SCKR_PS        = 3342;
  localparam int FB_PS          = 4000;
  localparam int FB_DELAY_PS    = 150;
  localparam int RESET_CYCLES   = 50;
  localparam int RELEASE_CYCLES = 5000;
  localparam int OUTPUTS        = 15;

  logic        RSTN, REF, FB, SCKC, SCKR, WLO, WHI, WE;
  logic [3:0]  ADDR;
  logic [31:0] WDATA;
  logic [31:0] RDATA;
  logic        EN, SEN, SRSTB, VCOEN, PRE, GEAR, CPEN, DIVRSTB, WCK, LOCK, LOL, ERR;
  logic [4:0]  BAND;
  logic [3:0]  DIVSEL;

  pll_ctrl dut (.*);

  // -----------------------------------------------------------------------------------------
  // Clocks
  // -----------------------------------------------------------------------------------------
  logic ref_on, ref_clock, fb_clock, sckc_clock, sckr_clock;

  initial begin
    ref_clock = 1'b0;
    forever #(REF_PS / 2) ref_clock = ~ref_clock;
  end

  initial begin
    fb_clock = 1'b0;
    #(FB_DELAY_PS);
    forever #(FB_PS / 2) fb_clock = ~fb_clock;
  end

  initial begin
    sckc_clock = 1'b0;
    forever #(SCKC_PS / 2) sckc_clock = ~sckc_clock;
  end

  initial begin
    sckr_clock = 1'b0;
    forever #(SCKR_PS / 2) sckr_clock = ~sckr_clock;
  end

  // The sensor clocks run only while the rings and their dividers are enabled, and FB only
  // while the dividers are released, so an unknown enable stops them instead of spreading X.
  assign REF  = ref_on & ref_clock;
  assign FB   = (DIVRSTB === 1'b1) & (VCOEN === 1'b1) & fb_clock;
  assign SCKC = (SEN === 1'b1) & (SRSTB === 1'b1) & sckc_clock;
  assign SCKR = (SEN === 1'b1) & (SRSTB === 1'b1) & sckr_clock;

  // -----------------------------------------------------------------------------------------
  // Unknown outputs, sampled in the middle of every REF period
  // -----------------------------------------------------------------------------------------
  int    unknown [OUTPUTS];
  string names [OUTPUTS] = '{"RDATA", "EN", "SEN", "SRSTB", "VCOEN", "BAND", "DIVSEL", "PRE",
                             "GEAR", "CPEN", "DIVRSTB", "WCK", "LOCK", "LOL", "ERR"};
  int    samples;

  function automatic void sample();
    logic [OUTPUTS-1:0] bad;
    bad[0]  = $isunknown(RDATA);
    bad[1]  = $isunknown(EN);
    bad[2]  = $isunknown(SEN);
    bad[3]  = $isunknown(SRSTB);
    bad[4]  = $isunknown(VCOEN);
    bad[5]  = $isunknown(BAND);
    bad[6]  = $isunknown(DIVSEL);
    bad[7]  = $isunknown(PRE);
    bad[8]  = $isunknown(GEAR);
    bad[9]  = $isunknown(CPEN);
    bad[10] = $isunknown(DIVRSTB);
    bad[11] = $isunknown(WCK);
    bad[12] = $isunknown(LOCK);
    bad[13] = $isunknown(LOL);
    bad[14] = $isunknown(ERR);
    for (int index = 0; index < OUTPUTS; index++)
      if (bad[index]) unknown[index]++;
    samples++;
  endfunction

  task automatic run_phase(input logic with_ref);
    ref_on = with_ref;
    RSTN   = 1'b0;
    repeat (RESET_CYCLES) begin
      #(REF_PS / 2) ADDR = ADDR + 4'd1;
      #(REF_PS / 2) sample();
    end
    RSTN = 1'b1;
    repeat (RELEASE_CYCLES) begin
      #(REF_PS / 2) ADDR = ADDR + 4'd1;
      #(REF_PS / 2) sample();
    end
  endtask

  // -----------------------------------------------------------------------------------------
  // Two phases: REF running from reset, and REF absent
  // -----------------------------------------------------------------------------------------
  string path;
  int    file;

  initial begin
    if (!$value$plusargs("results=%s", path)) path = "reset_results.txt";
    RSTN    = 1'b0;
    ref_on  = 1'b0;
    WLO     = 1'b0;
    WHI     = 1'b0;
    WE      = 1'b0;
    ADDR    = 4'd0;
    WDATA   = 32'd0;
    samples = 0;
    foreach (unknown[index]) unknown[index] = 0;

    // samples fall 1 ns before each REF rising edge, ADDR moves 1 ns after it
    #(REF_PS / 4);
    run_phase(1'b1);
    run_phase(1'b0);

    file = $fopen(path, "w");
    $fdisplay(file, "samples %0d", samples);
    $fdisplay(file, "reset_cycles %0d", RESET_CYCLES);
    $fdisplay(file, "release_cycles %0d", RELEASE_CYCLES);
    foreach (names[index]) $fdisplay(file, "unknown %s %0d", names[index], unknown[index]);
    $fdisplay(file, "end");
    $fclose(file);
    $finish;
  end

endmodule
