`timescale 1ps/1ps

module sar_sequencer_cosim (
    input  wire [20:0] inputs,     // CLK RST_N CAL_EN ALPHA_IN OFFSET_IN DEC
    output wire [24:0] control,    // SAMPLE TOPRST CLKC UP_M DN_M UP_L DN_L UP_T DN_T
    output wire [28:0] result      // DOUT DOUT_VALID CAL_DONE ALPHA_OUT OFFSET_OUT
);

  // The Icarus shim of d_cosim carries at most 32 bits a port, so the
  // outputs are split in two vectors. The first node in the SPICE list is
  // the vector's MSB.
  wire        CLK = inputs[20];
  wire        DEC = inputs[0];
  wire [9:0]  DOUT;
  wire        DOUT_VALID;

  sar_sequencer sequencer (
      .CLK       (CLK),
      .RST_N     (inputs[19]),
      .CAL_EN    (inputs[18]),
      .ALPHA_IN  (inputs[17:7]),
      .OFFSET_IN (inputs[6:1]),
      .DEC       (DEC),
      .SAMPLE    (control[24]),
      .TOPRST    (control[23]),
      .CLKC      (control[22]),
      .UP_M      (control[21:17]),
      .DN_M      (control[16:12]),
      .UP_L      (control[11:7]),
      .DN_L      (control[6:2]),
      .UP_T      (control[1]),
      .DN_T      (control[0]),
      .DOUT      (DOUT),
      .DOUT_VALID(DOUT_VALID),
      .CAL_DONE  (result[17]),
      .ALPHA_OUT (result[16:6]),
      .OFFSET_OUT(result[5:0])
  );

  assign result[28:19] = DOUT;
  assign result[18]    = DOUT_VALID;

  // WORD LOG
  integer words;

  initial words = $fopen("sar_sequencer_words.txt", "w");

  always @(negedge CLK)
    if (DOUT_VALID === 1'b1) begin
      $fdisplay(words, "%0.3f %0d", $realtime / 1000.0, DOUT);
      $fflush(words);
    end

  // PROGRESS
  // signoff's start-up file sets norefvalue, so ngspice prints no progress.
  // The simulated time goes to a file once a frame (16 cycles, 0.5 us),
  // which make reads while whole runs.
  integer progress;
  integer cycles = 0;

  initial progress = $fopen("sar_sequencer_time.txt", "w");

  always @(posedge CLK) begin
    cycles = cycles + 1;
    if (cycles % 16 == 0) begin
      $fdisplay(progress, "%0.3f", $realtime / 1000.0);
      $fflush(progress);
    end
  end

endmodule
