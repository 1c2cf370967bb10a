// SAR sequencer with Vcm-based switching and gain correction of the LSB array.
module sar_sequencer (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CAL_EN,      // no calibration engine yet, unused
    input  logic [10:0] ALPHA_IN,    // unsigned, 1.0 = 1024
    input  logic [5:0]  OFFSET_IN,   // signed preset code P
    input  logic        DEC,         // 1 when the residue is positive
    output logic        SAMPLE,
    output logic        TOPRST,
    output logic        CLKC,
    output logic [4:0]  UP_M,        // bit 4 is MSB16
    output logic [4:0]  DN_M,
    output logic [4:0]  UP_L,        // bit 4 is LSB16
    output logic [4:0]  DN_L,
    output logic [9:0]  DOUT,        // offset binary
    output logic        DOUT_VALID,
    output logic        CAL_DONE,
    output logic [10:0] ALPHA_OUT,
    output logic [5:0]  OFFSET_OUT
);

  // RESET SYNCHRONISER
  // Cycle 0 of the first frame starts at the second rising CLK edge after
  // RST_N goes high, the edge that releases reset_n.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // FRAME
  logic [3:0] cycle;         // cycle of the 16-cycle frame
  logic       converting;    // cycles 5 to 15
  logic       sampled;       // falling edges 4.5 to 5.5

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      cycle      <= 4'd0;
      converting <= 1'b0;
    end else begin
      cycle <= cycle + 4'd1;
      if (cycle == 4'd4)       converting <= 1'b1;
      else if (cycle == 4'd15) converting <= 1'b0;
    end

  // TOPRST opens on a falling edge, half a cycle before SAMPLE falls.
  always_ff @(negedge CLK or negedge reset_n)
    if (!reset_n) sampled <= 1'b0;
    else          sampled <= (cycle == 4'd4);

  // CONTROL OUTPUTS
  // Each output is one gate on flip-flops that never change on the same
  // edge, and converting changes only while CLK is high, so nothing pulses.
  assign SAMPLE = ~converting;
  assign TOPRST = ~(converting | sampled);
  assign CLKC   = converting & ~CLK;

  // DECISIONS AND DAC STATE
  // Each capacitor keeps its own UP and DN flip-flop. A decision bit decoded
  // with a "moved" flag would change on the same edge as that flag and could
  // pulse the opposite output. The up flags are also the decision register
  // and hold s0 to s9 until cycle 0 of the next frame.
  logic [9:0] up;            // capacitor k moves at the edge ending cycle 5 + k, MSB16 first
  logic [9:0] down;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      up   <= '0;
      down <= '0;
    end else begin
      if (cycle == 4'd0) begin
        up   <= '0;
        down <= '0;
      end
      for (int k = 0; k < 10; k++)
        if (cycle == 4'(5 + k)) begin
          up[k]   <= DEC;
          down[k] <= ~DEC;
        end
    end

  // DAC OUTPUTS
  always_comb
    for (int k = 0; k < 5; k++) begin
      UP_M[4 - k] = up[k] & converting;
      DN_M[4 - k] = down[k] & converting;
      UP_L[4 - k] = up[5 + k] & converting;
      DN_L[4 - k] = down[5 + k] & converting;
    end

  // GAIN CORRECTION
  // alpha c is accumulated as 2048 (alpha c + 1) in Horner form, far smaller
  // than a multiplier. The start value 32 becomes the rounding term after six
  // doublings. DEC feeds the adder directly, so the comparator must settle
  // an adder delay before the edges that end cycles 10 to 15.
  logic signed [17:0] scaled_correction;
  logic signed [5:0]  correction;    // floor((alpha c + 1) / 2)
  logic signed [11:0] word;
  logic [9:0]         word_clamped;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n)
      scaled_correction <= '0;
    else if (cycle >= 4'd10)
      scaled_correction <= 2 * scaled_correction + (DEC ? 18'sd0 + ALPHA_IN : 18'sd0 - ALPHA_IN);
    else
      scaled_correction <= 18'sd32;

  assign correction   = 6'(scaled_correction >>> 12);
  assign word         = $signed({2'b00, up[0], up[1], up[2], up[3], up[4], 5'b10000}) + 12'(correction);
  assign word_clamped = word < 0 ? 10'd0 : word > 12'sd1023 ? 10'd1023 : word[9:0];

  // OUTPUT WORD
  logic have_word;           // set once a whole frame is converted

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      have_word  <= 1'b0;
      DOUT       <= '0;
      DOUT_VALID <= 1'b0;
    end else begin
      if (cycle == 4'd15) have_word <= 1'b1;
      DOUT_VALID <= (cycle == 4'd0) & have_word;
      if (cycle == 4'd0 && have_word) DOUT <= word_clamped;
    end

  // CALIBRATION PORTS
  // There is no calibration engine yet, so ALPHA_IN is always used, CAL_DONE
  // stays low, ALPHA_OUT shows the alpha in use and OFFSET_IN is not preset.
  assign CAL_DONE   = 1'b0;
  assign ALPHA_OUT  = ALPHA_IN;
  assign OFFSET_OUT = OFFSET_IN;

endmodule
