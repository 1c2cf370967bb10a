// Self-checking testbench of the sequencer RTL inside the real-number model, against expectations from the model's weights.
`timescale 1ns/1ps

module logic_tb;

  mbascal_model model ();

  localparam int FRAME = 16;
  localparam int CALIBRATION_EDGES = 2 + 13 * FRAME;   // release, hold-off, four pairs, divider frame
  localparam int WAIT_LIMIT = 64 + 40 * FRAME;
  localparam real FULL_SCALE = 0.8;
  localparam real LSB = 2.0 * FULL_SCALE / 1024.0;

  int checks = 0;
  int failures = 0;
  string label = "";

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      $display("FAIL %s: %s", label, what);
    end
  endtask

  // MODEL SETTINGS
  // The model's own run waits on an input count that is never reached, so
  // this testbench drives reset, CAL_EN, the inputs and DEC itself.
  initial begin
    #1 model.sampled_count = 1 << 30;
  end

  task automatic set_input(input real volts);
    model.vin = volts;
    model.vinp = model.vcm + volts / 2;
    model.vinn = model.vcm - volts / 2;
  endtask

  task automatic release_reset(input bit calibrate);
    @(negedge model.clk);
    model.rst_n = 1'b0;
    model.cal_en = calibrate;
    repeat (3) @(posedge model.clk);
    #7 model.rst_n = 1'b1;
  endtask

  // EXPECTATION FROM THE WEIGHTS
  // D is V(TOPN) - V(TOPP) after TOPRST opens. A line's move adds its weight
  // times its own step on each side, with the N side wired the other way.
  function automatic real move(input int line, input int from_state, input int to_state);
    real level_p [3], level_n [3];
    level_p[0] = model.vrefn; level_p[1] = model.vcm; level_p[2] = model.vrefp;
    level_n[0] = model.vrefp; level_n[1] = model.vcm; level_n[2] = model.vrefn;
    return model.weight_n[line] * (level_n[to_state + 1] - level_n[from_state + 1])
         - model.weight_p[line] * (level_p[to_state + 1] - level_p[from_state + 1]);
  endfunction

  // The P side's termination alone, the only one with a driver
  function automatic real move_p(input int line, input int from_state, input int to_state);
    real level_p [3];
    level_p[0] = model.vrefn; level_p[1] = model.vcm; level_p[2] = model.vrefp;
    return -model.weight_p[line] * (level_p[to_state + 1] - level_p[from_state + 1]);
  endfunction

  function automatic real code_volts();
    real code = 0.0;
    for (int line = 6; line <= 10; line++) code += move(line, 0, -1);
    return code / 31.0;
  endfunction

  // w as the calibration reads it: 16 + (MSB1 - LSB16) in LSB-array codes
  function automatic real true_width();
    return 16.0 + (move(6, 0, 1) - move(4, 0, 1)) / code_volts();
  endfunction

  function automatic real offset_codes(input real trip);
    return -trip / code_volts();
  endfunction

  // Eleven decisions from D at the first comparison, s0 first in bit 0. A
  // calibration frame searches with the LSB array only.
  function automatic logic [10:0] search(input real start, input real trip, input bit lsb_only);
    logic [10:0] decisions = '0;
    real residue = start;
    for (int k = 0; k < 11; k++) begin
      int line;
      bit decision;
      decision = residue - trip > 0;
      decisions[k] = decision;
      line = k < 5 ? k : k + 1;
      if (k < 10 && !(lsb_only && k < 5)) residue += move(line, 0, decision ? 1 : -1);
    end
    return decisions;
  endfunction

  function automatic real lsb_code_of(input logic [10:0] decisions);
    real code = decisions[10] ? 0.5 : -0.5;
    for (int k = 0; k < 5; k++) code += (decisions[5 + k] ? 1.0 : -1.0) * (16 >> k);
    return code;
  endfunction

  // A calibration frame's seven decisions s5 to s11, s5 in bit 0. The
  // termination moves against s10 on the P side only.
  function automatic logic [6:0] calibration_search(input real start, input real trip);
    logic [6:0] decisions = '0;
    real residue = start;
    for (int k = 0; k < 7; k++) begin
      bit decision;
      decision = residue - trip > 0;
      decisions[k] = decision;
      if (k < 5) residue += move(6 + k, 0, decision ? 1 : -1);
      else if (k == 5) residue += move_p(11, 0, decision ? 1 : -1);
    end
    return decisions;
  endfunction

  function automatic real quarter_code_of(input logic [6:0] decisions);
    real code = 0.0;
    for (int k = 0; k < 5; k++) code += (decisions[k] ? 1.0 : -1.0) * (16 >> k);
    code += decisions[5] ? 0.5 : -0.5;
    code += decisions[6] ? 0.25 : -0.25;
    return code;
  endfunction

  function automatic real calibration_code(input bit second, input real trip);
    real start = move(6, second ? -1 : 1, 0) + move(4, 0, second ? -1 : 1);
    return quarter_code_of(calibration_search(start, trip));
  endfunction

  // Four equal pairs give 16 w = 256 + 8 (c_B - c_A), and alpha is
  // 2^19 / (16 w) rounded to the nearest code.
  function automatic int divided_alpha(input real code_a, input real code_b);
    int divisor = int'(256.0 + 8.0 * (code_b - code_a));
    return (524288 + divisor / 2) / divisor;
  endfunction

  function automatic real found_width(input real code_a, input real code_b);
    return 16.0 + (code_b - code_a) / 2.0;
  endfunction

  function automatic int toward_zero(input real value);
    real size = value < 0 ? -value : value;
    int rounded = int'($ceil(size - 0.5));
    return value < 0 ? -rounded : rounded;
  endfunction

  function automatic int word_of(input logic [10:0] decisions, input int alpha);
    real msb = 0.0, word;
    int code;
    for (int k = 0; k < 5; k++) msb += (decisions[k] ? 1.0 : -1.0) * (16 >> k);
    word = 32.0 * msb + alpha / 1024.0 * lsb_code_of(decisions);
    code = int'($floor((word + 1024.0) / 2.0 + 0.5));
    return code < 0 ? 0 : code > 1023 ? 1023 : code;
  endfunction

  // Word for an input with the LSB array released from the state of code -P.
  function automatic int expected_word(input real volts, input int alpha, input int preset, input real trip);
    real start = 0.0;
    int size = preset < 0 ? -preset : preset;
    for (int line = 0; line <= 5; line++)
      start += model.weight_n[line] * volts / 2 + model.weight_p[line] * volts / 2;
    for (int k = 0; k < 5; k++)
      if (size & (16 >> k)) start += move(6 + k, preset < 0 ? 1 : -1, 0);
    return word_of(search(start, trip, 1'b0), alpha);
  endfunction

  function automatic int ideal_code(input real volts);
    int code = int'($floor(volts / LSB + 512.0 + 0.5));
    return code < 0 ? 0 : code > 1023 ? 1023 : code;
  endfunction

  // MONITORS
  // Decisions are read when CLKC falls, a half cycle after the latch. A
  // calibration frame's s5 to s11 are its second to eighth decisions.
  logic [10:0] frame_decisions;
  int          decision_count = 0;
  bit          calibration_frame = 0;
  real         calibration_codes [$];
  int          samples_taken = 0;
  int          words_taken = 0;
  int          word_seen = 0;
  bit          calibrated_run = 0;
  int          run_alpha = 1024;

  always @(negedge model.toprst) begin
    calibration_frame = !model.sample;
    decision_count = 0;
    if (model.sample === 1'b1) samples_taken++;
  end

  always @(negedge model.clkc) begin
    if (decision_count < 11) frame_decisions[decision_count] = model.dec;
    decision_count++;
  end

  always @(posedge model.toprst) begin
    #1;
    if (calibration_frame && decision_count == 11) calibration_codes.push_back(quarter_code_of(frame_decisions[7:1]));
    calibration_frame = 0;
  end

  // Every word must come with the alpha of its run, and a calibrating run
  // gives none before CAL_DONE.
  always @(negedge model.clk)
    if (model.dout_valid === 1'b1) begin
      words_taken++;
      word_seen = model.dout;
      check(!calibrated_run || model.cal_done === 1'b1, "DOUT_VALID before CAL_DONE");
      check(model.alpha_out === 11'(run_alpha),
            $sformatf("word with ALPHA_OUT %0d, expected %0d", model.alpha_out, run_alpha));
    end

  // CONVERSION
  // The input is applied at once, so the next TOPRST fall with SAMPLE high
  // takes it. A frame whose word is dropped gives -1.
  task automatic convert(input real volts, output int word);
    int sample_target, word_target, count;
    set_input(volts);
    sample_target = samples_taken + 1;
    for (count = 0; count < 2 * FRAME && samples_taken < sample_target; count++) @(posedge model.clk);
    word_target = words_taken + 1;
    for (count = 0; count < 2 * FRAME && words_taken < word_target && samples_taken == sample_target; count++)
      @(posedge model.clk);
    word = words_taken == word_target ? word_seen : -1;
  endtask

  task automatic expect_conversion(input real volts, input int alpha, input int preset, input real trip,
                                   output int word);
    int expected = expected_word(volts, alpha, preset, trip);
    convert(volts, word);
    check(word == expected, $sformatf("%0.4f V gives %0d, expected %0d", volts, word, expected));
  endtask

  // CALIBRATION
  real expect_code_a, expect_code_b;
  int  expect_alpha, expect_preset;
  bit  stuck_level;

  // A residue exactly on a threshold, as at no offset with w - 16 on the
  // half-code grid, can be decided either way by the model's own sums, so
  // the code found with the trip point moved by TIE_VOLTS either side is
  // accepted as well.
  localparam real TIE_VOLTS = 1e-9;
  real tie_codes_a [2], tie_codes_b [2];

  function automatic void expect_outputs();
    expect_alpha = divided_alpha(expect_code_a, expect_code_b);
    expect_preset = toward_zero((expect_code_a + expect_code_b) / 2.0);
  endfunction

  task automatic expect_calibration(input real trip);
    expect_code_a = calibration_code(1'b0, trip);
    expect_code_b = calibration_code(1'b1, trip);
    for (int side = 0; side < 2; side++) begin
      tie_codes_a[side] = calibration_code(1'b0, trip + (side ? TIE_VOLTS : -TIE_VOLTS));
      tie_codes_b[side] = calibration_code(1'b1, trip + (side ? TIE_VOLTS : -TIE_VOLTS));
    end
    expect_outputs();
  endtask

  // Takes the last pair's codes as expected where a tie allows them.
  task automatic resolve_ties();
    int last = calibration_codes.size() - 1;
    if (last < 1) return;
    if (calibration_codes[last - 1] == tie_codes_a[0] || calibration_codes[last - 1] == tie_codes_a[1])
      expect_code_a = calibration_codes[last - 1];
    if (calibration_codes[last] == tie_codes_b[0] || calibration_codes[last] == tie_codes_b[1])
      expect_code_b = calibration_codes[last];
    expect_outputs();
    run_alpha = expect_alpha;
  endtask

  // Releases reset with CAL_EN high and waits for CAL_DONE; first_input is
  // converted in the first frame after it.
  task automatic calibrate(input real trip, input int stuck, input int cal_en_frame, input real first_input,
                           output int edges);
    int word;
    model.trip_point = trip;
    expect_calibration(trip);
    calibrated_run = 1;
    run_alpha = expect_alpha;
    calibration_codes.delete();
    release_reset(1'b1);
    stuck_level = stuck[0];
    if (stuck >= 0) force model.dec = stuck_level;

    edges = 0;
    while (model.cal_done !== 1'b1 && edges < WAIT_LIMIT) begin
      @(posedge model.clk);
      #0.1;
      edges++;
      if (edges == 2 + 4 * FRAME + FRAME && stuck >= 0) release model.dec;
      if (edges == 2 + cal_en_frame * FRAME + 5) model.cal_en = !model.cal_en;
    end
    check(model.cal_done === 1'b1, $sformatf("no CAL_DONE within %0d cycles", WAIT_LIMIT));
    if (model.cal_done !== 1'b1) return;
    resolve_ties();

    // The divider frame ends with CAL_DONE, and its word must be dropped.
    @(negedge model.clk);
    check(model.dout_valid === 1'b0, "DOUT_VALID for the divider frame");
    check(model.alpha_out == expect_alpha, $sformatf("ALPHA_OUT %0d, expected %0d", model.alpha_out, expect_alpha));
    check($signed(model.offset_out) == expect_preset,
          $sformatf("OFFSET_OUT %0d, expected %0d", $signed(model.offset_out), expect_preset));
    expect_conversion(first_input, expect_alpha, expect_preset, trip, word);
  endtask

  // A step on a decision threshold reads exactly a quarter code off, so the
  // bound leaves room for the rounding of the weights' arithmetic.
  localparam real WIDTH_BOUND = 0.25 + 1e-9;

  // w from the last pair's codes as the engine read them
  function automatic real last_pair_width();
    int last = calibration_codes.size() - 1;
    return last < 1 ? 0.0 : found_width(calibration_codes[last - 1], calibration_codes[last]);
  endfunction

  task automatic check_width(input real width);
    real found = last_pair_width();
    check($abs(found - width) <= WIDTH_BOUND, $sformatf("w found %0.4f, true %0.4f", found, width));
  endtask

  // Calibration codes of a run without a repeated pair: A, B, A, B...
  task automatic check_codes(input string what);
    check(calibration_codes.size() == 8, $sformatf("%s: %0d calibration frames, expected 8", what, calibration_codes.size()));
    foreach (calibration_codes[k]) begin
      real expected = k % 2 ? expect_code_b : expect_code_a;
      check(calibration_codes[k] > -31.0 && calibration_codes[k] < 31.0,
            $sformatf("%s: calibration code %0.1f at the window", what, calibration_codes[k]));
      check(calibration_codes[k] == expected,
            $sformatf("%s: calibration code %0.1f, expected %0.1f", what, calibration_codes[k], expected));
    end
  endtask

  // CASES
  real cp_cu;
  real offsets [3] = '{0.0, 8e-3, -8e-3};
  real inputs [8] = '{0.0, 0.3217, -0.5411, 0.7993, -0.7993, 0.1093, -0.0217, 0.6551};

  initial begin
    int edges, word;
    real width, remainder;
    int calibrated_words [8];
    bit sweep;

    if (!$value$plusargs("cp=%f", cp_cu)) $fatal(1, "no +cp=");
    sweep = $test$plusargs("sweep");
    #60 model.rst_n = 1'b0;
    model.dec = 1'b0;
    width = true_width();
    if (!sweep)
      $display("case cp %0.2f: w %0.4f, code %0.4f mV, o(+8 mV) %0.3f", cp_cu, width, code_volts() * 1e3,
               offset_codes(8e-3));

    // R1, R9, R16: CALIBRATION AT 0 AND +-8 MV, FIRST WORD AFTER CAL_DONE
    // Noiseless pairs repeat the same two codes, each read to a quarter
    // code. ALPHA_OUT must be the rounded quotient of the w they give.
    foreach (offsets[k]) begin
      label = $sformatf("R1 cp %0.1f offset %0.1f mV", cp_cu, offsets[k] * 1e3);
      calibrate(offsets[k], -1, -1, 0.3217, edges);
      check_codes("calibration");
      check(edges == CALIBRATION_EDGES, $sformatf("CAL_DONE after %0d edges, expected %0d", edges, CALIBRATION_EDGES));
      check_width(width);
      if (sweep)
        $display("sweep w %0.6f offset %0.1f mV: found %0.6f, from ALPHA_OUT %0.6f", width, offsets[k] * 1e3,
                 last_pair_width(), 32768.0 / model.alpha_out);
      else
        $display("case %s: ALPHA_OUT %0d, OFFSET_OUT %0d, codes %0.2f %0.2f, o %0.3f", label, model.alpha_out,
                 $signed(model.offset_out), expect_code_a, expect_code_b, offset_codes(offsets[k]));
    end

    // The sweep of w stops here.
    if (sweep) begin
      $display("logic bench finished: cp %0.2f checks %0d failures %0d", cp_cu, checks, failures);
      $finish;
    end

    // R4, R15: MIDSCALE AND BOTH END CODES AFTER CALIBRATION
    // The preset leaves up to one LSB-array code, alpha / 2 LSB, so the
    // word at 0 V may be one code off 512.
    for (int sign = -1; sign <= 1; sign += 2) begin
      label = $sformatf("R4 cp %0.1f offset %0d mV", cp_cu, sign * 8);
      calibrate(sign * 8e-3, -1, -1, 0.0, edges);
      convert(0.0, word);
      check(word >= 511 && word <= 513, $sformatf("0 V gives %0d", word));
      remainder = (offset_codes(sign * 8e-3) - $signed(model.offset_out)) * model.alpha_out / 2048.0;
      check($abs(remainder) <= 0.5, $sformatf("offset left after the preset %0.3f LSB", remainder));
      foreach (inputs[k]) begin
        expect_conversion(inputs[k], expect_alpha, expect_preset, sign * 8e-3, word);
        check(word >= ideal_code(inputs[k]) - 1 && word <= ideal_code(inputs[k]) + 1,
              $sformatf("%0.4f V gives %0d, ideal %0d", inputs[k], word, ideal_code(inputs[k])));
      end
      expect_conversion(0.8, expect_alpha, expect_preset, sign * 8e-3, word);
      check(word == 1023, $sformatf("+0.8 V gives %0d", word));
      expect_conversion(-0.8, expect_alpha, expect_preset, sign * 8e-3, word);
      check(word == 0, $sformatf("-0.8 V gives %0d", word));
      expect_conversion(0.9, expect_alpha, expect_preset, sign * 8e-3, word);
      check(word == 1023, $sformatf("+0.9 V gives %0d", word));
      expect_conversion(-0.9, expect_alpha, expect_preset, sign * 8e-3, word);
      check(word == 0, $sformatf("-0.9 V gives %0d", word));
    end

    // R14: TIES ROUND TOWARD ZERO
    for (int sign = -1; sign <= 1; sign += 2) begin
      real trip;
      trip = -sign * 9.5 * code_volts();
      label = $sformatf("R14 cp %0.1f o %0.1f", cp_cu, sign * 9.5);
      calibrate(trip, -1, -1, 0.1093, edges);
      check(expect_code_a + expect_code_b == sign * 19.0,
            $sformatf("codes %0.1f and %0.1f do not put o on the tie", expect_code_a, expect_code_b));
      check($signed(model.offset_out) == sign * 9, $sformatf("OFFSET_OUT %0d, expected %0d", $signed(model.offset_out), sign * 9));
    end

    // R11: RESTART WITH CAL_EN LOW FROM THE CALIBRATED OUTPUTS
    for (int sign = -1; sign <= 1; sign += 2) begin
      int alpha, preset;
      label = $sformatf("R11 cp %0.1f offset %0d mV", cp_cu, sign * 8);
      calibrate(sign * 8e-3, -1, -1, 0.0, edges);
      foreach (inputs[k]) expect_conversion(inputs[k], expect_alpha, expect_preset, sign * 8e-3, calibrated_words[k]);
      alpha = model.alpha_out;
      preset = $signed(model.offset_out);
      model.alpha_in = alpha;
      model.offset_in = preset & 63;
      calibrated_run = 0;
      release_reset(1'b0);
      foreach (inputs[k]) begin
        convert(inputs[k], word);
        check(word == calibrated_words[k], $sformatf("%0.4f V gives %0d, calibrated %0d", inputs[k], word, calibrated_words[k]));
      end
      check(model.cal_done === 1'b0, "CAL_DONE high with CAL_EN low");
      check(model.alpha_out == alpha && $signed(model.offset_out) == preset, "ALPHA_OUT or OFFSET_OUT differs from its input");
      model.alpha_in = 1024;
      model.offset_in = 0;
    end

    // R6: DEC STUCK FROM THE RELEASE
    // Stuck for 40 frames, then free: CAL_DONE and words only after it frees.
    for (int level = 0; level <= 1; level++) begin
      label = $sformatf("R6 cp %0.1f DEC stuck at %0d", cp_cu, level);
      model.trip_point = 8e-3;
      expect_calibration(8e-3);
      calibrated_run = 1;
      run_alpha = expect_alpha;
      release_reset(1'b1);
      stuck_level = level[0];
      force model.dec = stuck_level;
      repeat (40 * FRAME) begin
        @(posedge model.clk);
        #0.1 if (model.cal_done !== 1'b0) break;
      end
      check(model.cal_done === 1'b0, "CAL_DONE high while DEC is stuck");
      release model.dec;
      edges = 0;
      while (model.cal_done !== 1'b1 && edges < WAIT_LIMIT) begin
        @(posedge model.clk);
        edges++;
      end
      #0.1;
      check(model.cal_done === 1'b1, "no CAL_DONE after DEC frees");
      check(model.alpha_out == expect_alpha, $sformatf("ALPHA_OUT %0d, expected %0d", model.alpha_out, expect_alpha));
      check($signed(model.offset_out) == expect_preset,
            $sformatf("OFFSET_OUT %0d, expected %0d", $signed(model.offset_out), expect_preset));
      expect_conversion(0.3217, expect_alpha, expect_preset, 8e-3, word);
    end

    // R6: DEC STUCK FOR THE FIRST CALIBRATION FRAME ONLY
    for (int level = 0; level <= 1; level++) begin
      label = $sformatf("R6 cp %0.1f DEC stuck at %0d in the first calibration frame", cp_cu, level);
      calibrate(-8e-3, level, -1, -0.5411, edges);
      check(edges == CALIBRATION_EDGES + 2 * FRAME && calibration_codes.size() == 10,
            $sformatf("CAL_DONE after %0d edges and %0d calibration frames, expected one pair repeated",
                      edges, calibration_codes.size()));
      check(calibration_codes.size() > 0 && (calibration_codes[0] == 31.75 || calibration_codes[0] == -31.75),
            "the stuck frame's code is not at the window");
    end

    // CAL_EN CHANGED DURING THE CALIBRATION
    // Taken at the release only: the calibration goes on as if CAL_EN stayed high.
    foreach (offsets[k]) begin
      label = $sformatf("CAL_EN low in frame 7, cp %0.1f offset %0.1f mV", cp_cu, offsets[k] * 1e3);
      calibrate(offsets[k], -1, 7, 0.6551, edges);
      check_codes("calibration");
      check(edges == CALIBRATION_EDGES, $sformatf("CAL_DONE after %0d edges, expected %0d", edges, CALIBRATION_EDGES));
      model.cal_en = 1;
    end

    // RESET IN MID-FRAME AND IN MID-CALIBRATION
    // The second calibration runs at another offset, so a word with the old
    // preset or alpha, or an early CAL_DONE, shows.
    for (int where = 0; where < 2; where++) begin
      if (where) label = $sformatf("reset in mid-calibration, cp %0.1f", cp_cu);
      else       label = $sformatf("reset in mid-frame, cp %0.1f", cp_cu);
      if (where == 0) begin
        calibrate(8e-3, -1, -1, 0.0, edges);
        convert(0.3217, word);
      end else begin
        model.trip_point = 8e-3;
        release_reset(1'b1);
        repeat (2 + 7 * FRAME) @(posedge model.clk);
      end
      repeat (7) @(posedge model.clk);
      #10 model.rst_n = 1'b0;
      #1 check(model.cal_done === 1'b0 && model.dout_valid === 1'b0 && model.sample === 1'b1 && model.toprst === 1'b1,
               "outputs not reset within 1 ns of RST_N");
      calibrate(-8e-3, -1, -1, -0.0217, edges);
      check_codes("calibration after reset");
      check(edges == CALIBRATION_EDGES, $sformatf("CAL_DONE after %0d edges, expected %0d", edges, CALIBRATION_EDGES));
      expect_conversion(0.7993, expect_alpha, expect_preset, -8e-3, word);
    end

    $display("logic bench finished: cp %0.2f checks %0d failures %0d", cp_cu, checks, failures);
    $finish;
  end

endmodule
