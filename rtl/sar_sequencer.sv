// SAR sequencer with Vcm-based switching, start-up calibration and gain correction of the LSB array.
module sar_sequencer (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CAL_EN,      // taken when reset releases
    input  logic [10:0] ALPHA_IN,    // unsigned, 1.0 = 1024
    input  logic [5:0]  OFFSET_IN,   // signed preset code P, -31 to 31
    input  logic        DEC,         // 1 when the residue is positive
    output logic        SAMPLE,
    output logic        TOPRST,
    output logic        CLKC,
    output logic [4:0]  UP_M,        // bit 4 is MSB16
    output logic [4:0]  DN_M,
    output logic [4:0]  UP_L,        // bit 4 is LSB16
    output logic [4:0]  DN_L,
    output logic        UP_T,        // P side's termination unit
    output logic        DN_T,
    output logic [9:0]  DOUT,        // offset binary
    output logic        DOUT_VALID,
    output logic        CAL_DONE,
    output logic [10:0] ALPHA_OUT,
    output logic [5:0]  OFFSET_OUT
);

  // ALPHA_IN and OFFSET_IN must be static while the sequencer runs with
  // CAL_EN low: they are read in every frame, not stored.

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
  logic       frame_end;

  // calibration state, see CALIBRATION ENGINE
  logic       calibrating, holdoff, dividing, second, done;
  logic       cal_on;        // CAL_EN was high at the release
  logic [1:0] pair;
  logic       pair_done, last_pair, width_ok, finish, restart;
  logic [5:0] preset_found;
  logic [10:0] alpha_found;  // pair's first code, then the quotient

  // DAC state, see DECISIONS AND DAC STATE
  logic [9:0] up;            // capacitor k moves at the edge ending cycle 5 + k, MSB16 first
  logic [9:0] down;

  assign frame_end = cycle == 4'd15;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      cycle      <= 4'd0;
      converting <= 1'b0;
    end else begin
      cycle <= cycle + 4'd1;
      if (cycle == 4'd4 && !holdoff) converting <= 1'b1;
      else if (frame_end)             converting <= 1'b0;
    end

  // TOPRST opens on a falling edge, half a cycle before SAMPLE falls.
  always_ff @(negedge CLK or negedge reset_n)
    if (!reset_n) sampled <= 1'b0;
    else          sampled <= cycle == 4'd4 && !holdoff;

  // CONTROL OUTPUTS
  // Each output is one gate on flip-flops that never change on the same
  // edge, and converting changes only while CLK is high, so nothing pulses.
  // SAMPLE stays low through the hold-off and the calibration frames.
  assign SAMPLE = ~(converting | calibrating);
  assign TOPRST = ~(converting | sampled);
  assign CLKC   = converting & ~CLK;

  // ACCUMULATOR
  // One adder serves three jobs. In input frames it accumulates
  // 2048 (alpha c + 1) in Horner form. In calibration it holds two sums of
  // the LSB-array codes in separate fields, bits 20:11 and 10:0, with the
  // carry between them cut. In the divider frame the low field is the
  // partial remainder, offset by 1024, and the high field holds the divisor.
  logic signed [20:0] scaled_correction;
  logic [20:0]        base, operand;
  logic               negate_low, negate_high, cut;
  logic [10:0]        sum_low;
  logic [9:0]         sum_high;
  logic               carry_low;
  logic [20:0]        sum;
  logic [10:0]        alpha;             // alpha in use
  logic               calibration_add;   // calibration frame, accumulating
  logic               division_step;
  logic               dividend_bit;
  logic [6:0]         frame_code;        // s5 to s11 of this frame, 1 for DEC high
  logic [6:0]         first_code;        // the same for the pair's first frame, in alpha_found
  logic [6:0]         added_code;
  logic               frame_hit, first_hit, undo, add_code;

  localparam logic [20:0] SUMS_START      = {10'd896, 11'd11};
  localparam logic [10:0] REMAINDER_START = 11'd1280;  // 256 plus the offset

  assign division_step   = dividing && cycle <= 4'd10;
  assign calibration_add = calibrating && !holdoff;

  // DIVISION
  // The high field holds d - 384, 0 to 144 once the width is accepted, and
  // d follows from it without an adder. Each step adds or subtracts d and
  // also adds 1024, which keeps the low field's offset, so bit 10 of the
  // operand is set. The dividend is 2^19 + floor(d / 2), which rounds the
  // quotient, and its last eleven bits enter the remainder one a step.
  logic [9:0] divisor;       // d = 16 w, 384 to 528
  logic [8:0] dividend_low;

  assign divisor      = {scaled_correction[18], {2{~scaled_correction[18]}}, scaled_correction[17:11]};
  assign dividend_low = divisor[9:1];
  assign dividend_bit = cycle >= 4'd2 && cycle <= 4'd10 && dividend_low[4'd10 - cycle];

  // CALIBRATION SUMS
  // s10 sits in the termination's flip-flop and s11 in alpha_found[0].
  // Only s5 to s10 decide the window: a code of +31.25 or more, or of
  // -31.25 or less, has them all equal, as the half-code read had.
  assign frame_code = {up[5], up[6], up[7], up[8], up[9], UP_T, alpha_found[0]};
  assign frame_hit  = frame_code[6:1] == 6'd0 || frame_code[6:1] == 6'd63;
  assign first_hit  = first_code[6:1] == 6'd0 || first_code[6:1] == 6'd63;

  // A pair whose second frame hits takes the first frame's code back out.
  assign undo       = second && !first_hit && frame_hit;
  assign add_code   = frame_end && (second ? !first_hit : !frame_hit);
  assign added_code = undo ? first_code : frame_code;

  assign cut         = calibrating || division_step;
  assign negate_low  = calibrating ? undo : division_step ? scaled_correction[10] : ~DEC;
  assign negate_high = calibrating ? !second : division_step ? 1'b0 : ~DEC;

  assign base = calibrating   ? scaled_correction :
                division_step ? {scaled_correction[20:11], scaled_correction[9:0], dividend_bit} :
                                {scaled_correction[19:0], 1'b0};

  assign operand = calibrating   ? (add_code ? {3'd0, added_code, 4'd0, added_code} : 21'd0) :
                   division_step ? {10'd0, 1'b1, divisor} :
                                   {10'd0, alpha};

  assign {carry_low, sum_low} = {1'b0, base[10:0]} + {1'b0, operand[10:0] ^ {11{negate_low}}} + 12'(negate_low);
  assign sum_high = base[20:11] + (operand[20:11] ^ {10{negate_high}}) + 10'(cut ? negate_high : carry_low);
  assign sum      = {sum_high, sum_low};

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n)
      scaled_correction <= '0;
    else if (holdoff || restart)
      scaled_correction <= SUMS_START;
    else if (finish)
      scaled_correction <= {sum_high, REMAINDER_START};
    else if (calibrating || division_step || cycle >= 4'd10)
      scaled_correction <= sum;
    else
      scaled_correction <= 21'sd32;

  // CALIBRATION RESULT
  // A frame adds its code in half codes plus 63.5. Four accepted pairs give
  // 16 w - 384 in the high field and twice the sum of all eight codes plus
  // 519 in the low field. P is that low field minus 512, divided by 16 and
  // rounded toward minus infinity, except that a tie below zero goes up, so
  // that every tie rounds toward zero.
  assign pair_done    = frame_end && calibration_add && second && !first_hit && !frame_hit;
  assign last_pair    = pair_done && pair == 2'd3;
  assign width_ok     = sum_high <= 10'd144;
  assign finish       = last_pair && width_ok;
  assign restart      = last_pair && !width_ok;
  assign preset_found = {~sum_low[9], sum_low[8:4]} + 6'(~sum_low[9] & (&sum_low[3:0]));

  // CALIBRATION ENGINE
  // Its registers are clocked only during reset, the hold-off, the
  // calibration and the divider frame. A DEC stuck at either level puts
  // every code at the window, so every pair is repeated, CAL_DONE stays low
  // and no word is put out.
  logic        engine_enable, engine_clock;
  logic        alpha_enable, alpha_clock;
  logic        preset_enable, preset_clock;
  logic [5:0]  preset;

  assign engine_enable = !reset_n || calibrating || dividing;
  assign alpha_enable  = division_step ||
                         (calibration_add && cycle <= 4'd12 && (second ? cycle == 4'd12 : cycle >= 4'd6));
  assign preset_enable = finish;

  clock_gate engine_gate (.CLK, .ENABLE(engine_enable), .GATED(engine_clock));
  clock_gate alpha_gate  (.CLK, .ENABLE(alpha_enable),  .GATED(alpha_clock));
  clock_gate preset_gate (.CLK, .ENABLE(preset_enable), .GATED(preset_clock));

  always_ff @(posedge engine_clock or negedge RST_N)
    if (!RST_N) begin
      calibrating <= 1'b0;
      holdoff     <= 1'b0;
      dividing    <= 1'b0;
      done        <= 1'b0;
      second      <= 1'b0;
      pair        <= 2'd0;
    end else if (!reset_n) begin
      calibrating <= CAL_EN;
      holdoff     <= CAL_EN;
      dividing    <= 1'b0;
      done        <= 1'b0;
      second      <= 1'b0;
      pair        <= 2'd0;
    end else if (frame_end) begin
      if (holdoff) begin
        pair <= pair + 2'd1;
        if (pair == 2'd3) holdoff <= 1'b0;
      end else if (calibrating) begin
        second <= !second;
        if (pair_done) pair <= pair + 2'd1;
        if (finish) begin
          calibrating <= 1'b0;
          dividing    <= 1'b1;
        end
      end else if (dividing) begin
        dividing <= 1'b0;
        done     <= 1'b1;
      end
    end

  // Before the division the register keeps the first frame's code of each
  // pair, s5 to s11 shifted in from DEC. The second frame shifts in its own
  // s11 only, which moves the first code up by one bit. The division shifts
  // it out, and each step shifts in the sign of the new remainder as a
  // quotient bit.
  always_ff @(posedge alpha_clock or negedge RST_N)
    if (!RST_N) alpha_found <= '0;
    else        alpha_found <= {alpha_found[9:0], calibrating ? DEC : sum_low[10]};

  assign first_code = alpha_found[7:1];

  always_ff @(posedge preset_clock or negedge RST_N)
    if (!RST_N) preset <= '0;
    else        preset <= preset_found;

  // Both found values stay zero unless the engine runs, so an OR selects.
  assign cal_on     = calibrating | dividing | done;
  assign alpha      = alpha_found | (ALPHA_IN & {11{!cal_on}});
  assign ALPHA_OUT  = alpha;
  assign OFFSET_OUT = preset | (OFFSET_IN & {6{!cal_on}});
  assign CAL_DONE   = done;

  // PRESET
  // The LSB array enters every frame from the edge that ends the frame
  // before: an input frame at the state of code -P, a calibration frame with
  // LSB16 on the reference that MSB1 will move to. Before the first frame
  // the flip-flops load the same way while reset_n is still low, so that
  // with CAL_EN low the first frame tracks with its preset too.
  logic [5:0] preset_next;
  logic       preset_negative;
  logic [4:0] preset_size;
  logic       next_input, next_up_step, next_down_step;

  assign preset_next     = finish ? preset_found : OFFSET_OUT;
  assign preset_negative = preset_next[5];
  assign preset_size     = 5'(preset_negative ? -preset_next : preset_next);

  assign next_input     = !reset_n ? !CAL_EN : finish || !calibrating;
  assign next_up_step   = reset_n && calibrating && !finish &&
                          (holdoff ? pair == 2'd3 : second);
  assign next_down_step = reset_n && calibration_add && !second;

  // DECISIONS AND DAC STATE
  // Each capacitor keeps its own UP and DN flip-flop. A decision bit decoded
  // with a "moved" flag would change on the same edge as that flag and could
  // pulse the opposite output. The up flags of the MSB array are also the
  // decision register and hold s0 to s4 until cycle 0 of the next frame.
  // The LSB array's flip-flops drive their outputs directly, since they also
  // hold the preset during tracking.
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      up[4:0]   <= '0;
      down[4:0] <= '0;
    end else begin
      if (cycle == 4'd0) begin
        up[4:0]   <= '0;
        down[4:0] <= '0;
      end
      for (int k = 0; k < 5; k++)
        if (cycle == 4'(5 + k) && !calibration_add) begin
          up[k]   <= DEC;
          down[k] <= ~DEC;
        end
      if (cycle == 4'd5 && calibration_add) begin
        up[4]   <= !second;
        down[4] <= second;
      end
    end

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      up[9:5]   <= '0;
      down[9:5] <= '0;
    end else if (!reset_n || frame_end) begin
      for (int k = 0; k < 5; k++) begin
        up[5 + k]   <= next_input && preset_negative && preset_size[4 - k];
        down[5 + k] <= next_input && !preset_negative && preset_size[4 - k];
      end
      up[5]   <= next_up_step || (next_input && preset_negative && preset_size[4]);
      down[5] <= next_down_step || (next_input && !preset_negative && preset_size[4]);
    end else begin
      if (cycle == (calibrating ? 4'd5 : 4'd4)) begin
        up[9:5]   <= '0;
        down[9:5] <= '0;
      end
      for (int k = 0; k < 5; k++)
        if ((calibrating ? cycle == 4'(6 + k) : cycle == 4'(10 + k)) && !holdoff) begin
          up[5 + k]   <= DEC;
          down[5 + k] <= ~DEC;
        end
    end

  // TERMINATION
  // In a calibration frame the P side's termination unit moves against s10
  // at 12.0, as a P-side LSB1 would, which is half a code of the
  // differential LSB-array code. It sits at VCM in every other frame.
  always_ff @(posedge engine_clock or negedge RST_N)
    if (!RST_N) begin
      UP_T <= 1'b0;
      DN_T <= 1'b0;
    end else if (!reset_n || frame_end) begin
      UP_T <= 1'b0;
      DN_T <= 1'b0;
    end else if (cycle == 4'd11 && calibration_add) begin
      UP_T <= DEC;
      DN_T <= ~DEC;
    end

  // DAC OUTPUTS
  always_comb
    for (int k = 0; k < 5; k++) begin
      UP_M[4 - k] = up[k] & converting;
      DN_M[4 - k] = down[k] & converting;
      UP_L[4 - k] = up[5 + k];
      DN_L[4 - k] = down[5 + k];
    end

  // GAIN CORRECTION
  // The start value 32 becomes the rounding term after six doublings. DEC
  // feeds the adder directly, so the comparator must settle an adder delay
  // before the edges that end cycles 10 to 15.
  logic signed [5:0]  correction;    // floor((alpha c + 1) / 2)
  logic signed [11:0] word;
  logic [9:0]         word_clamped;

  assign correction   = 6'(scaled_correction >>> 12);
  assign word         = $signed({2'b00, up[0], up[1], up[2], up[3], up[4], 5'b10000}) + 12'(correction);
  assign word_clamped = word < 0 ? 10'd0 : word > 12'sd1023 ? 10'd1023 : word[9:0];

  // OUTPUT WORD
  // DOUT is the clamped word itself, valid in cycle 0 after each input frame
  // while the accumulator and s0 to s4 still hold it, and free to change in
  // every other cycle. The divider frame's word is dropped, because alpha is
  // not ready before its accumulation starts.
  assign DOUT = word_clamped;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) DOUT_VALID <= 1'b0;
    else          DOUT_VALID <= frame_end && !calibrating && !dividing;

endmodule

// Latch-based clock gate. The enable is taken while CLK is low, so GATED
// never pulses.
module clock_gate (
    input  logic CLK,
    input  logic ENABLE,
    output logic GATED
);

  logic enable_held;

  always_latch
    if (!CLK) enable_held = ENABLE;

  assign GATED = CLK & enable_held;

endmodule
