`timescale 1ps/1ps

module sar_sequencer_tb;

  localparam int PERIOD = 31250;
  localparam int HALF   = PERIOD / 2;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        CAL_EN = 1'b0;
  logic [10:0] ALPHA_IN = 11'd1024;
  logic [5:0]  OFFSET_IN = 6'd0;
  logic        DEC = 1'b0;
  logic        SAMPLE, TOPRST, CLKC, DOUT_VALID, CAL_DONE, UP_T, DN_T;
  logic [4:0]  UP_M, DN_M, UP_L, DN_L;
  logic [9:0]  DOUT;
  logic [10:0] ALPHA_OUT;
  logic [5:0]  OFFSET_OUT;

  sar_sequencer dut (.*);

  always #HALF CLK = ~CLK;

  // CHECK BOOKKEEPING
  int failures = 0;
  int checks = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0t ps: %s", $time, what);
  endtask

  // TRANSITION COUNTS
  // Every control output is counted, so a pulse between two check points
  // shows up as a count above the expected one.
  logic counting = 1'b0;
  int changes_sample, changes_toprst, changes_clkc, changes_valid, changes_termination;
  int changes_up[10], changes_down[10];
  int expect_sample, expect_toprst, expect_clkc, expect_valid;
  int expect_up[10], expect_down[10];

  always @(SAMPLE) if (counting) changes_sample++;
  always @(TOPRST) if (counting) changes_toprst++;
  always @(CLKC) if (counting) changes_clkc++;
  always @(DOUT_VALID) if (counting) changes_valid++;
  always @(UP_T or DN_T) if (counting) changes_termination++;

  for (genvar j = 0; j < 5; j++) begin : count_moves
    always @(UP_M[4 - j]) if (counting) changes_up[j]++;
    always @(DN_M[4 - j]) if (counting) changes_down[j]++;
    always @(UP_L[4 - j]) if (counting) changes_up[5 + j]++;
    always @(DN_L[4 - j]) if (counting) changes_down[5 + j]++;
  end

  // REFERENCE WORD
  function automatic int reference_unclamped(input logic [10:0] decisions, input int alpha_code);
    real msb, lsb, d;
    msb = 0.0;
    lsb = 0.0;
    for (int k = 0; k < 5; k++) msb += (decisions[k] ? 1.0 : -1.0) * (16 >> k);
    for (int k = 0; k < 5; k++) lsb += (decisions[5 + k] ? 1.0 : -1.0) * (16 >> k);
    lsb += decisions[10] ? 0.5 : -0.5;
    d = 32.0 * msb + (alpha_code / 1024.0) * lsb;
    return int'($floor((d + 1024.0) / 2.0 + 0.5));
  endfunction

  function automatic int reference_word(input logic [10:0] decisions, input int alpha_code);
    int code = reference_unclamped(decisions, alpha_code);
    return code < 0 ? 0 : code > 1023 ? 1023 : code;
  endfunction

  // IDEAL DAC
  // Residue mode converts a known input in half output LSBs against an ideal
  // bridge whose LSB array steps by 32 / width per unit.
  real residue_width = 32.0;

  function automatic real dac_level();
    real level = 0.0;
    for (int j = 0; j < 5; j++) begin
      level += 32.0 * (16 >> j) * ((UP_M[4 - j] ? 1.0 : 0.0) - (DN_M[4 - j] ? 1.0 : 0.0));
      level += (32.0 / residue_width) * (16 >> j) * ((UP_L[4 - j] ? 1.0 : 0.0) - (DN_L[4 - j] ? 1.0 : 0.0));
    end
    return level;
  endfunction

  // OUTPUT CHECK
  localparam int MAX_FRAMES = 2048;

  logic [10:0] stimulus_patterns[MAX_FRAMES];
  real         stimulus_inputs[MAX_FRAMES];
  int          stimulus_alphas[MAX_FRAMES];
  logic [10:0] sent[MAX_FRAMES];     // decisions of every frame of the run
  int          alphas[MAX_FRAMES];
  int          run_frames;
  int          words_seen;
  int          clamped_low, clamped_high;

  task automatic check_outputs(input int frame, input int cycle, input int half);
    logic        expect_bit;
    logic [10:0] frame_decisions;
    frame_decisions = frame < run_frames ? sent[frame] : '0;
    checks++;
    if (SAMPLE !== (cycle < 5)) fail($sformatf("SAMPLE = %b in cycle %0d.%0d", SAMPLE, cycle, half));
    if (TOPRST !== (cycle < 4 || (cycle == 4 && half == 0)))
      fail($sformatf("TOPRST = %b in cycle %0d.%0d", TOPRST, cycle, half));
    if (CLKC !== (cycle >= 5 && half == 1)) fail($sformatf("CLKC = %b in cycle %0d.%0d", CLKC, cycle, half));
    for (int j = 0; j < 10; j++) begin
      logic moved, up_bit, down_bit;
      moved    = frame < run_frames && cycle >= 6 + j;
      up_bit   = j < 5 ? UP_M[4 - j] : UP_L[9 - j];
      down_bit = j < 5 ? DN_M[4 - j] : DN_L[9 - j];
      if (up_bit !== (moved && frame_decisions[j]) || down_bit !== (moved && !frame_decisions[j]))
        fail($sformatf("capacitor %0d UP %b DN %b in cycle %0d.%0d", j, up_bit, down_bit, cycle, half));
    end
    expect_bit = frame >= 1 && cycle == 0;
    if (DOUT_VALID !== expect_bit) fail($sformatf("DOUT_VALID = %b in cycle %0d.%0d", DOUT_VALID, cycle, half));
    if (expect_bit && DOUT !== 10'(reference_word(sent[frame - 1], alphas[frame - 1])))
      fail($sformatf("DOUT = %0d, expected %0d, frame %0d cycle %0d.%0d", DOUT,
                     reference_word(sent[frame - 1], alphas[frame - 1]), frame, cycle, half));
    if (UP_T !== 1'b0 || DN_T !== 1'b0) fail($sformatf("termination UP %b DN %b in an input frame", UP_T, DN_T));
    if (CAL_DONE !== 1'b0) fail("CAL_DONE is not low");
    if (ALPHA_OUT !== ALPHA_IN) fail("ALPHA_OUT differs from ALPHA_IN");
  endtask

  // ONE RUN
  // Each run resets the sequencer, then converts the stimulus frames with
  // their patterns (pattern mode) or their inputs (residue mode).
  task automatic run(input int frames, input bit residue_mode);
    run_frames = frames;

    @(negedge CLK);
    RST_N = 1'b0;
    repeat (3) @(posedge CLK);
    #7000 RST_N = 1'b1;
    repeat (2) @(posedge CLK);

    // reset_n is released at this edge, so cycle 0 of frame 0 starts here
    counting = 1'b1;
    expect_sample = 0; expect_toprst = 0; expect_clkc = 0; expect_valid = 0;
    changes_sample = 0; changes_toprst = 0; changes_clkc = 0; changes_valid = 0; changes_termination = 0;
    for (int j = 0; j < 10; j++) begin
      changes_up[j] = 0; changes_down[j] = 0; expect_up[j] = 0; expect_down[j] = 0;
    end

    for (int frame = 0; frame <= frames; frame++) begin
      logic [10:0] decisions = '0;
      bit last = frame == frames;
      if (!last) sent[frame] = '0;
      for (int cycle = 0; cycle < (last ? 3 : 16); cycle++) begin
        if (cycle == 2 && !last) begin
          ALPHA_IN = 11'(stimulus_alphas[frame]);
          alphas[frame] = ALPHA_IN;
        end
        #3000 check_outputs(frame, cycle, 0);
        #(HALF - 4000) check_outputs(frame, cycle, 0);
        @(negedge CLK);
        if (cycle >= 5 && !last) begin
          #2000;
          if (residue_mode) DEC = stimulus_inputs[frame] - dac_level() > 0.0;
          else begin
            logic [10:0] pattern = stimulus_patterns[frame];
            DEC = pattern[cycle - 5];
          end
          decisions[cycle - 5] = DEC;
          sent[frame] = decisions;
          #1000 check_outputs(frame, cycle, 1);
        end else begin
          #3000 check_outputs(frame, cycle, 1);
        end
        #(HALF - 4000) check_outputs(frame, cycle, 1);
        @(posedge CLK);
      end
      if (!last) begin
        int unclamped;
        expect_sample += 2; expect_toprst += 2; expect_clkc += 22; expect_valid += 2;
        for (int j = 0; j < 10; j++) begin
          expect_up[j]   += decisions[j] ? 2 : 0;
          expect_down[j] += decisions[j] ? 0 : 2;
        end
        unclamped = reference_unclamped(decisions, alphas[frame]);
        if (unclamped < 0) clamped_low++;
        if (unclamped > 1023) clamped_high++;
        if (residue_mode) begin
          real ideal = $floor((stimulus_inputs[frame] + 1025.0) / 2.0);
          if (ideal < 0.0) ideal = 0.0;
          if (ideal > 1023.0) ideal = 1023.0;
          if ($abs(reference_word(decisions, alphas[frame]) - ideal) > 1.0)
            fail($sformatf("residue mode input %0.2f gives %0d, ideal %0.0f", stimulus_inputs[frame],
                           reference_word(decisions, alphas[frame]), ideal));
        end
        words_seen++;
      end
    end
    counting = 1'b0;

    if (changes_sample != expect_sample) fail($sformatf("SAMPLE changed %0d times, expected %0d", changes_sample, expect_sample));
    if (changes_toprst != expect_toprst) fail($sformatf("TOPRST changed %0d times, expected %0d", changes_toprst, expect_toprst));
    if (changes_clkc != expect_clkc) fail($sformatf("CLKC changed %0d times, expected %0d", changes_clkc, expect_clkc));
    if (changes_valid != expect_valid) fail($sformatf("DOUT_VALID changed %0d times, expected %0d", changes_valid, expect_valid));
    if (changes_termination != 0) fail($sformatf("the termination changed %0d times in input frames", changes_termination));
    for (int j = 0; j < 10; j++) begin
      if (changes_up[j] != expect_up[j]) fail($sformatf("UP of capacitor %0d changed %0d times, expected %0d", j, changes_up[j], expect_up[j]));
      if (changes_down[j] != expect_down[j]) fail($sformatf("DN of capacitor %0d changed %0d times, expected %0d", j, changes_down[j], expect_down[j]));
    end
  endtask

  // RESET VALUES
  task automatic check_reset;
    @(negedge CLK);
    RST_N = 1'b0;
    #1000;
    if (SAMPLE !== 1'b1 || TOPRST !== 1'b1 || CLKC !== 1'b0 || UP_M !== '0 || DN_M !== '0 ||
        UP_L !== '0 || DN_L !== '0 || UP_T !== 1'b0 || DN_T !== 1'b0 || $isunknown(DOUT) || DOUT_VALID !== 1'b0)
      fail("outputs not at their reset values within 1 ns of RST_N falling");
  endtask

  // ANALOG STAND-IN
  // The residue in half output LSBs is the input held when TOPRST opens,
  // minus the DAC's move since then, plus the comparator offset. An MSB unit
  // weighs 32, an LSB-array code 32 / w, the P side's termination half a
  // code, and UP lowers the residue. The
  // offset is given in LSB-array codes; one code is 25 mV / w at the input
  // (0.93 mV at w = 26.8), and that input-referred figure is what is used.
  real lsb_width = 32.0;
  real offset_codes = 0.0;

  // Several cases put a calibration residue exactly on a quarter-read
  // threshold, where rounding alone would decide. The stand-in and the
  // reference both add TIE_BREAK codes, so they decide alike.
  localparam real TIE_BREAK = 1e-6;
  real held_input, held_level;
  real frame_input;
  int  stuck_dec = -1;       // 0 or 1 holds DEC there

  function automatic real stand_in_level();
    real level = 0.0;
    for (int j = 0; j < 5; j++) begin
      level += 32.0 * (16 >> j) * ((UP_M[4 - j] ? 1.0 : 0.0) - (DN_M[4 - j] ? 1.0 : 0.0));
      level += (32.0 / lsb_width) * (16 >> j) * ((UP_L[4 - j] ? 1.0 : 0.0) - (DN_L[4 - j] ? 1.0 : 0.0));
    end
    level += (32.0 / lsb_width) * 0.5 * ((UP_T ? 1.0 : 0.0) - (DN_T ? 1.0 : 0.0));
    return level;
  endfunction

  always @(negedge TOPRST) begin
    held_level = stand_in_level();
    held_input = SAMPLE ? frame_input : 0.0;
  end

  function automatic logic stand_in_decision();
    real residue;
    if (stuck_dec >= 0) return stuck_dec[0];
    residue = held_input - (stand_in_level() - held_level) + (offset_codes + TIE_BREAK) * 32.0 / lsb_width;
    return residue > 0.0;
  endfunction

  // REFERENCE CALIBRATION
  // Four times the code c that the LSB array and the termination find for
  // a residue r in codes.
  function automatic int four_code(input real residue);
    int four = 0;
    int s;
    for (int weight = 16; weight >= 1; weight /= 2) begin
      s = residue > 0.0 ? 1 : -1;
      four += 4 * weight * s;
      residue -= weight * s;
    end
    s = residue > 0.0 ? 1 : -1;
    four += 2 * s;
    residue -= 0.5 * s;
    return four + (residue > 0.0 ? 1 : -1);
  endfunction

  int expect_alpha, expect_preset;
  real expect_offset;

  task automatic expect_calibration(input real width, input real offset);
    int code_a, code_b, sixteen_w;
    real size;
    code_a = four_code(16.0 - width + offset + TIE_BREAK);
    code_b = four_code(width - 16.0 + offset + TIE_BREAK);
    sixteen_w = 256 + 2 * (code_b - code_a);
    expect_alpha = (524288 + sixteen_w / 2) / sixteen_w;
    expect_offset = (code_a + code_b) / 8.0;
    size = $ceil($abs(expect_offset) - 0.5);
    expect_preset = expect_offset < 0.0 ? -int'(size) : int'(size);
  endtask

  // RUN WITH THE STAND-IN
  // The schedule names each frame from the release: H hold-off, A and B
  // calibration frames, D the divider frame, I an input frame. Frames past
  // the schedule are input frames. Every half cycle is checked against it.
  localparam int MAX_RUN = 96;

  string       schedule;
  real         run_inputs[MAX_RUN];
  logic [10:0] run_decisions[MAX_RUN];
  int          run_words[MAX_RUN];
  int          run_alpha, run_preset;
  bit          run_calibrated;
  int          codes_low, codes_high;
  int          stuck_from, stuck_to;
  int          stuck_level = -1;
  int          width_frame = -1;     // lsb_width becomes width_after here
  real         width_after;
  int          cal_en_frame = -1;    // CAL_EN toggles here
  int          sampled_changes[25];
  int          edge_changes[25];
  logic [24:0] last_controls;
  bit          watching = 1'b0;

  wire [24:0] controls = {SAMPLE, TOPRST, CLKC, UP_M, DN_M, UP_L, DN_L, UP_T, DN_T};

  for (genvar i = 0; i < 25; i++) begin : watch_controls
    always @(controls[i]) if (watching) edge_changes[i]++;
  end

  function automatic byte frame_kind(input int frame);
    return frame < schedule.len() ? schedule[frame] : "I";
  endfunction

  task automatic check_stand_in(input int frame, input int cycle, input int half, input logic [10:0] decisions);
    byte kind = frame_kind(frame);
    bit calibration = kind == "A" || kind == "B";
    bit input_frame = kind == "D" || kind == "I";
    logic [4:0] up_m, dn_m, up_l, dn_l;
    logic       up_t, dn_t;
    logic [4:0] preset_bits;
    checks++;

    // sampled change count for the pulse check
    for (int i = 0; i < 25; i++) if (controls[i] !== last_controls[i]) sampled_changes[i]++;
    last_controls = controls;

    if (SAMPLE !== (input_frame && cycle < 5))
      fail($sformatf("frame %0d (%c): SAMPLE = %b in cycle %0d.%0d", frame, kind, SAMPLE, cycle, half));
    if (TOPRST !== (kind == "H" || cycle < 4 || (cycle == 4 && half == 0)))
      fail($sformatf("frame %0d (%c): TOPRST = %b in cycle %0d.%0d", frame, kind, TOPRST, cycle, half));
    if (CLKC !== (kind != "H" && cycle >= 5 && half == 1))
      fail($sformatf("frame %0d (%c): CLKC = %b in cycle %0d.%0d", frame, kind, CLKC, cycle, half));

    up_m = '0; dn_m = '0; up_l = '0; dn_l = '0; up_t = 1'b0; dn_t = 1'b0;
    preset_bits = 5'(run_preset < 0 ? -run_preset : run_preset);
    if (input_frame) begin
      for (int j = 0; j < 5; j++)
        if (cycle >= 6 + j) begin
          up_m[4 - j] = decisions[j];
          dn_m[4 - j] = !decisions[j];
        end
      if (cycle < 5) begin
        if (run_preset < 0) up_l = preset_bits;
        else dn_l = preset_bits;
      end
    end else if (calibration) begin
      // the step at 6.0, s5 to s9 from 7.0, the termination on s10 at 12.0
      if (cycle >= 6) begin
        up_m[0] = kind == "A";
        dn_m[0] = kind == "B";
      end else begin
        up_l[4] = kind == "A";
        dn_l[4] = kind == "B";
      end
      for (int j = 0; j < 5; j++)
        if (cycle >= 7 + j) begin
          up_l[4 - j] = decisions[1 + j];
          dn_l[4 - j] = !decisions[1 + j];
        end
      if (cycle >= 12) begin
        up_t = decisions[6];
        dn_t = !decisions[6];
      end
    end
    if (input_frame)
      for (int j = 0; j < 5; j++)
        if (cycle >= 11 + j) begin
          up_l[4 - j] = decisions[5 + j];
          dn_l[4 - j] = !decisions[5 + j];
        end
    if (UP_M !== up_m || DN_M !== dn_m || UP_L !== up_l || DN_L !== dn_l || UP_T !== up_t || DN_T !== dn_t)
      fail($sformatf("frame %0d (%c) cycle %0d.%0d: UP_M %b DN_M %b UP_L %b DN_L %b UP_T %b DN_T %b, expected %b %b %b %b %b %b",
                     frame, kind, cycle, half, UP_M, DN_M, UP_L, DN_L, UP_T, DN_T,
                     up_m, dn_m, up_l, dn_l, up_t, dn_t));

    if (DOUT_VALID !== (cycle == 0 && frame >= 1 && frame_kind(frame - 1) == "I"))
      fail($sformatf("frame %0d (%c): DOUT_VALID = %b in cycle %0d.%0d", frame, kind, DOUT_VALID, cycle, half));
    if (CAL_DONE !== (run_calibrated && kind == "I" && frame >= schedule.len()))
      fail($sformatf("frame %0d (%c): CAL_DONE = %b in cycle %0d.%0d", frame, kind, CAL_DONE, cycle, half));
    if (CAL_DONE === 1'b1 && (ALPHA_OUT !== 11'(run_alpha) || OFFSET_OUT !== 6'(run_preset)))
      fail($sformatf("ALPHA_OUT %0d OFFSET_OUT %0d with CAL_DONE, expected %0d %0d",
                     ALPHA_OUT, $signed(OFFSET_OUT), run_alpha, run_preset));
    if (!run_calibrated && (ALPHA_OUT !== ALPHA_IN || OFFSET_OUT !== OFFSET_IN))
      fail("ALPHA_OUT or OFFSET_OUT differs from its input with CAL_EN low");
  endtask

  // The word taken at the start of the DOUT_VALID cycle must hold to its end.
  task automatic check_word_held(input int frame, input int cycle);
    if (cycle == 0 && frame >= 1 && DOUT_VALID === 1'b1 && DOUT !== 10'(run_words[frame - 1]))
      fail($sformatf("frame %0d: DOUT changed from %0d to %0d while DOUT_VALID is high", frame, run_words[frame - 1], DOUT));
  endtask

  // A calibrated run expects run_alpha and run_preset from the reference. A
  // run with CAL_EN low uses ALPHA_IN and OFFSET_IN as they are.
  task automatic run_stand_in(input bit calibrate, input int frames);
    run_calibrated = calibrate;
    if (!calibrate) begin
      run_alpha = ALPHA_IN;
      run_preset = $signed(OFFSET_IN);
    end

    @(negedge CLK);
    RST_N = 1'b0;
    CAL_EN = calibrate;
    repeat (3) @(posedge CLK);
    #7000 RST_N = 1'b1;
    repeat (2) @(posedge CLK);

    watching = 1'b1;
    last_controls = controls;
    for (int i = 0; i < 25; i++) begin
      sampled_changes[i] = 0;
      edge_changes[i] = 0;
    end

    for (int frame = 0; frame < frames; frame++) begin
      logic [10:0] decisions = '0;
      byte kind = frame_kind(frame);
      frame_input = (kind == "D" || kind == "I") ? run_inputs[frame] : 0.0;
      if (frame == width_frame) lsb_width = width_after;
      if (frame == cal_en_frame) CAL_EN = !CAL_EN;
      for (int cycle = 0; cycle < 16; cycle++) begin
        if (stuck_level >= 0) stuck_dec = (frame >= stuck_from && frame <= stuck_to) ? stuck_level : -1;
        #3000 check_stand_in(frame, cycle, 0, decisions);
        if (cycle == 0 && frame >= 1 && DOUT_VALID === 1'b1) run_words[frame - 1] = DOUT;
        #(HALF - 4000) check_stand_in(frame, cycle, 0, decisions);
        check_word_held(frame, cycle);
        @(negedge CLK);
        #2000;
        if (cycle >= 5) begin
          DEC = stand_in_decision();
          decisions[cycle - 5] = DEC;
        end
        #1000 check_stand_in(frame, cycle, 1, decisions);
        check_word_held(frame, cycle);
        #(HALF - 4000) check_stand_in(frame, cycle, 1, decisions);
        check_word_held(frame, cycle);
        @(posedge CLK);
      end
      run_decisions[frame] = decisions;
      run_words[frame] = -1;
    end
    watching = 1'b0;
    stuck_dec = -1;
    stuck_level = -1;
    width_frame = -1;
    cal_en_frame = -1;

    for (int i = 0; i < 25; i++)
      if (edge_changes[i] != sampled_changes[i])
        fail($sformatf("control output %0d changed %0d times but %0d times between samples",
                       i, edge_changes[i], sampled_changes[i]));
  endtask

  // Words of every input frame against the reference word and the ideal code.
  task automatic check_words(input int frames, input string what);
    for (int frame = 0; frame + 1 < frames; frame++)
      if (frame_kind(frame) == "I") begin
        int expected = reference_word(run_decisions[frame], run_alpha);
        real ideal = $floor((run_inputs[frame] + 1025.0) / 2.0);
        if (ideal < 0.0) ideal = 0.0;
        if (ideal > 1023.0) ideal = 1023.0;
        words_seen++;
        if (run_words[frame] == 0) codes_low++;
        if (run_words[frame] == 1023) codes_high++;
        if (run_words[frame] != expected)
          fail($sformatf("%s: frame %0d word %0d, reference %0d", what, frame, run_words[frame], expected));
        if ($abs(run_words[frame] - ideal) > 1.0)
          fail($sformatf("%s: input %0.2f gives %0d, ideal %0.0f", what, run_inputs[frame], run_words[frame], ideal));
      end
  endtask

  // RESET IN THE MIDDLE OF A FRAME
  task automatic reset_mid_frame(input int cycles);
    repeat (cycles) @(posedge CLK);
    #(PERIOD / 3) RST_N = 1'b0;
    #1000;
    if (SAMPLE !== 1'b1 || TOPRST !== 1'b1 || CLKC !== 1'b0 || UP_M !== '0 || DN_M !== '0 ||
        UP_L !== '0 || DN_L !== '0 || UP_T !== 1'b0 || DN_T !== 1'b0 || $isunknown(DOUT) || DOUT_VALID !== 1'b0 ||
        CAL_DONE !== 1'b0)
      fail("outputs not at their reset values within 1 ns of RST_N falling in mid-frame");
  endtask

  function automatic string calibration_schedule(input int pairs);
    string text = "HHHH";
    for (int i = 0; i < pairs; i++) text = {text, "AB"};
    return {text, "D"};
  endfunction

  // One calibration at w and o, then 40 input frames across the range and
  // beyond it.
  task automatic calibrate_and_convert(input real width, input real offset, input string what);
    lsb_width = width;
    offset_codes = offset;
    expect_calibration(width, offset);
    run_alpha = expect_alpha;
    run_preset = expect_preset;
    schedule = calibration_schedule(4);
    for (int i = 0; i < MAX_RUN; i++) run_inputs[i] = -1100.0 + 2200.0 * ((i * 37) % 41) / 40.0 + 0.3;
    run_inputs[schedule.len()] = 0.4;
    run_stand_in(1, schedule.len() + 40);
    check_words(schedule.len() + 40, what);
    $display("%s: o %0.3f codes, alpha %0d, P %0d", what, expect_offset, run_alpha, run_preset);
  endtask

  // STIMULUS
  int seed = 7;

  initial begin

    // alpha 1.0, 1.2 and the largest code over every decision pattern
    foreach (stimulus_alphas[f]) stimulus_alphas[f] = 1024;
    foreach (stimulus_patterns[f]) stimulus_patterns[f] = 11'(f);
    run(2048, 0);
    foreach (stimulus_alphas[f]) stimulus_alphas[f] = 1229;
    run(2048, 0);
    foreach (stimulus_alphas[f]) stimulus_alphas[f] = 2047;
    run(2048, 0);

    // random alphas and patterns, alpha 0 and 1 included
    foreach (stimulus_alphas[f]) begin
      stimulus_alphas[f] = $urandom(seed) % 2048;
      stimulus_patterns[f] = 11'($urandom(seed) % 2048);
    end
    stimulus_alphas[0] = 0;
    stimulus_alphas[1] = 1;
    run(400, 0);
    check_reset;

    // ideal converter with an LSB array 32 / 26.8 heavier than ideal
    residue_width = 26.8;
    foreach (stimulus_alphas[f]) stimulus_alphas[f] = 1223;
    for (int i = 0; i < 300; i++) stimulus_inputs[i] = -1040.0 + 2080.0 * i / 299.0;
    run(300, 1);

    // CALIBRATION AT W = 26.8 AND 32, NO OFFSET AND +-8 MV
    calibrate_and_convert(26.8, 0.0, "w 26.8");
    calibrate_and_convert(26.8, 8.0 * 26.8 / 25.0, "w 26.8, +8 mV");
    calibrate_and_convert(26.8, -8.0 * 26.8 / 25.0, "w 26.8, -8 mV");
    calibrate_and_convert(32.0, 8.0 * 32.0 / 25.0, "w 32, +8 mV");
    calibrate_and_convert(32.0, -8.0 * 32.0 / 25.0, "w 32, -8 mV");
    if (codes_low == 0 || codes_high == 0) fail("codes 0 and 1023 not both reached after calibration");

    // TIES ROUND TOWARD ZERO
    calibrate_and_convert(26.8, 9.5, "tie +9.5");
    if (expect_offset != 9.5 || run_preset != 9) fail($sformatf("tie case: o %0.3f, P %0d", expect_offset, run_preset));
    calibrate_and_convert(26.8, -9.5, "tie -9.5");
    if (expect_offset != -9.5 || run_preset != -9) fail($sformatf("tie case: o %0.3f, P %0d", expect_offset, run_preset));

    // RESTART WITH CAL_EN LOW FROM THE STORED OUTPUTS
    for (int sign = -1; sign <= 1; sign += 2) begin
      int calibrated_words[MAX_RUN];
      int first;
      calibrate_and_convert(26.8, sign * 8.0 * 26.8 / 25.0, "before restart");
      first = schedule.len();
      foreach (run_words[i]) calibrated_words[i] = run_words[i];
      ALPHA_IN = ALPHA_OUT;
      OFFSET_IN = OFFSET_OUT;
      schedule = "";
      for (int i = 0; i < 40; i++) run_inputs[i] = run_inputs[first + i];
      run_stand_in(0, 40);
      check_words(40, "restart with CAL_EN low");
      for (int i = 0; i + 1 < 40; i++)
        if (run_words[i] != calibrated_words[first + i])
          fail($sformatf("restart: word %0d is %0d, calibrated %0d", i, run_words[i], calibrated_words[first + i]));
      ALPHA_IN = 11'd1024;
      OFFSET_IN = 6'd0;
    end

    // DEC STUCK AT 0 AND AT 1
    for (int level = 0; level <= 1; level++) begin
      lsb_width = 26.8;
      offset_codes = 0.0;
      run_calibrated = 1'b1;
      schedule = "HHHH";
      for (int i = 0; i < 15; i++) schedule = {schedule, "AB"};
      stuck_level = level;
      stuck_from = 0;
      stuck_to = MAX_RUN;
      run_stand_in(1, schedule.len());
    end

    // PAIRS AT THE WINDOW ARE REPEATED
    // DEC is held for one frame: the first pair's second frame, the first
    // pair's first frame, and the last pair's second frame.
    for (int i = 0; i < 3; i++) begin
      int frame;
      frame = i == 0 ? 5 : i == 1 ? 4 : 11;
      lsb_width = 28.3;
      offset_codes = -3.3;
      expect_calibration(lsb_width, offset_codes);
      run_alpha = expect_alpha;
      run_preset = expect_preset;
      schedule = calibration_schedule(5);
      stuck_level = i == 2 ? 0 : 1;
      stuck_from = frame;
      stuck_to = frame;
      run_stand_in(1, schedule.len() + 6);
      check_words(schedule.len() + 6, "after a repeated pair");
    end

    // W OUTSIDE 24 TO 33 RESTARTS THE CALIBRATION
    foreach (run_inputs[i]) run_inputs[i] = 100.3;
    for (int i = 0; i < 2; i++) begin
      lsb_width = i == 0 ? 35.3 : 22.6;
      offset_codes = 2.2;
      expect_calibration(28.3, 2.2);
      run_alpha = expect_alpha;
      run_preset = expect_preset;
      schedule = calibration_schedule(8);
      width_frame = 12;
      width_after = 28.3;
      run_stand_in(1, schedule.len() + 4);
      check_words(schedule.len() + 4, "after a restart");
    end

    // CAL_EN CHANGED DURING THE CALIBRATION DOES NOTHING
    for (int frame = 2; frame <= 9; frame += 7) begin
      lsb_width = 30.1;
      offset_codes = 5.1;
      expect_calibration(lsb_width, offset_codes);
      run_alpha = expect_alpha;
      run_preset = expect_preset;
      schedule = calibration_schedule(4);
      cal_en_frame = frame;
      run_stand_in(1, schedule.len() + 4);
      check_words(schedule.len() + 4, "CAL_EN changed");
    end

    // RESET DURING THE CALIBRATION AND AFTER IT, IN MID-FRAME
    schedule = calibration_schedule(4);
    run_stand_in(1, 7);
    reset_mid_frame(9);
    calibrate_and_convert(26.8, 4.4, "after a reset during calibration");
    reset_mid_frame(5);
    calibrate_and_convert(32.0, -4.4, "after a reset in mid-frame");

    if (clamped_low == 0) fail("no word was clamped to code 0");
    if (clamped_high == 0) fail("no word was clamped to code 1023");
    $display("checks = %0d", checks);
    $display("words = %0d", words_seen);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
