`timescale 1ps/1ps

module logic_reset_tb;

  localparam int PERIOD = 31250;
  localparam int HALF   = PERIOD / 2;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        CAL_EN = 1'b0;
  logic [10:0] ALPHA_IN = 11'd1229;
  logic [5:0]  OFFSET_IN = 6'd0;
  logic        DEC = 1'b0;
  logic        SAMPLE, TOPRST, CLKC, DOUT_VALID, CAL_DONE, UP_T, DN_T;
  logic [4:0]  UP_M, DN_M, UP_L, DN_L;
  logic [9:0]  DOUT;
  logic [10:0] ALPHA_OUT;
  logic [5:0]  OFFSET_OUT;

  sar_sequencer dut (.*);

  always #HALF CLK = ~CLK;

  // DECISION PATTERN
  logic [15:0] lfsr = 16'hACE1;

  always @(negedge CLK) begin
    #2000 DEC = lfsr[0];
    lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
  end

  // SAMPLING
  // Every output bit is sampled 1 ns after every CLK edge once reset has
  // been asserted for two cycles, and a bit that is ever X or Z counts once.
  localparam int OUTPUT_BITS = 3 + 20 + 2 + 10 + 2 + 11 + 6;

  logic                   sampling = 1'b0;
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  int                     samples = 0;

  assign outputs = {SAMPLE, TOPRST, CLKC, UP_M, DN_M, UP_L, DN_L, UP_T, DN_T, DOUT, DOUT_VALID, CAL_DONE, ALPHA_OUT,
                    OFFSET_OUT};

  always @(CLK) if (sampling) begin
    #1000;
    samples++;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(outputs[i])) ever_unknown[i] = 1'b1;
  end

  // SEQUENCE
  initial begin
    int unknown_count;

    repeat (2) @(posedge CLK);
    sampling = 1'b1;
    repeat (2) @(posedge CLK);
    #7000 RST_N = 1'b1;
    repeat (3 * 16 + 4) @(posedge CLK);

    // asserted again in the middle of a frame
    #(PERIOD / 3) RST_N = 1'b0;
    repeat (3) @(posedge CLK);
    #7000 RST_N = 1'b1;
    repeat (2 * 16 + 4) @(posedge CLK);

    // calibrating, then asserted again in mid-calibration
    #(PERIOD / 3) RST_N = 1'b0;
    CAL_EN = 1'b1;
    repeat (3) @(posedge CLK);
    #7000 RST_N = 1'b1;
    repeat (64 + 5 * 16 + 7) @(posedge CLK);
    #(PERIOD / 3) RST_N = 1'b0;
    repeat (3) @(posedge CLK);
    #7000 RST_N = 1'b1;
    repeat (64 + 12 * 16) @(posedge CLK);
    #2000;

    unknown_count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) unknown_count += ever_unknown[i];
    $display("reset test finished: samples %0d unknown %0d", samples, unknown_count);
    $finish;
  end

endmodule
