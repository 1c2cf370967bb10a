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
  logic        SAMPLE, TOPRST, CLKC, DOUT_VALID, CAL_DONE;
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
  int changes_sample, changes_toprst, changes_clkc, changes_valid;
  int changes_up[10], changes_down[10];
  int expect_sample, expect_toprst, expect_clkc, expect_valid;
  int expect_up[10], expect_down[10];

  always @(SAMPLE) if (counting) changes_sample++;
  always @(TOPRST) if (counting) changes_toprst++;
  always @(CLKC) if (counting) changes_clkc++;
  always @(DOUT_VALID) if (counting) changes_valid++;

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
  logic [9:0]  held_word;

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
    expect_bit = frame >= 1 && cycle == 1;
    if (DOUT_VALID !== expect_bit) fail($sformatf("DOUT_VALID = %b in cycle %0d.%0d", DOUT_VALID, cycle, half));
    if (frame >= 1 && cycle == 1 && half == 0) held_word = 10'(reference_word(sent[frame - 1], alphas[frame - 1]));
    if (DOUT !== held_word)
      fail($sformatf("DOUT = %0d, expected %0d, frame %0d cycle %0d", DOUT, held_word, frame, cycle));
    if (CAL_DONE !== 1'b0) fail("CAL_DONE is not low");
    if (ALPHA_OUT !== ALPHA_IN) fail("ALPHA_OUT differs from ALPHA_IN");
  endtask

  // ONE RUN
  // Each run resets the sequencer, then converts the stimulus frames with
  // their patterns (pattern mode) or their inputs (residue mode).
  task automatic run(input int frames, input bit residue_mode);
    run_frames = frames;
    held_word = '0;

    @(negedge CLK);
    RST_N = 1'b0;
    repeat (3) @(posedge CLK);
    #7000 RST_N = 1'b1;
    repeat (2) @(posedge CLK);

    // reset_n is released at this edge, so cycle 0 of frame 0 starts here
    counting = 1'b1;
    expect_sample = 0; expect_toprst = 0; expect_clkc = 0; expect_valid = 0;
    changes_sample = 0; changes_toprst = 0; changes_clkc = 0; changes_valid = 0;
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
        UP_L !== '0 || DN_L !== '0 || DOUT !== '0 || DOUT_VALID !== 1'b0)
      fail("outputs not at their reset values within 1 ns of RST_N falling");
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

    if (clamped_low == 0) fail("no word was clamped to code 0");
    if (clamped_high == 0) fail("no word was clamped to code 1023");
    $display("checks = %0d", checks);
    $display("words = %0d", words_seen);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
