// Real-number model of the converter: both bridge arrays and the comparator around the sequencer RTL.
`timescale 1ns/1ps

module mbascal_model;

  localparam int LINES = 12;          // BM4..BM0, BS, BL4..BL0, BT
  localparam int SAMPLING_UNIT = 5;
  localparam int TERMINATION = 11;
  localparam real HALF_CYCLE = 15.625;
  localparam real BOLTZMANN = 1.380649e-23;

  // PARAMETERS
  real weight_p [LINES];              // TOP volts per volt on each bottom-plate line
  real weight_n [LINES];
  real top_cap_p, top_cap_n;          // farads on each TOP, for kT/C
  real temperature;                   // Celsius
  real vrefp, vcm, vrefn;
  real trip_point;                    // comparator_offset bench's figure, volts
  real noise_rms;                     // comparator input-referred noise, volts
  integer noise_seed, ktc_seed;
  integer cal_en, alpha_in, offset_in;
  integer ktc_noise;                  // 1 draws kT/C on each TOP at the sampling instant
  integer cycle_limit;
  real ktc_rms_p = 0, ktc_rms_n = 0;

  // INPUTS AND OUTPUTS
  real    inputs [$];
  integer words_file;
  integer sampled_count = 0;          // input frames sampled so far
  logic   word_pending = 1'b0;

  // SEQUENCER
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        dec = 1'b0;
  logic        sample, toprst, clkc;
  logic [4:0]  up_m, dn_m, up_l, dn_l;
  logic        up_t, dn_t;
  logic [9:0]  dout;
  logic        dout_valid, cal_done;
  logic [10:0] alpha_out;
  logic [5:0]  offset_out;

  sar_sequencer sequencer (
    .CLK(clk), .RST_N(rst_n), .CAL_EN(cal_en[0]), .ALPHA_IN(alpha_in[10:0]), .OFFSET_IN(offset_in[5:0]),
    .DEC(dec), .SAMPLE(sample), .TOPRST(toprst), .CLKC(clkc),
    .UP_M(up_m), .DN_M(dn_m), .UP_L(up_l), .DN_L(dn_l), .UP_T(up_t), .DN_T(dn_t),
    .DOUT(dout), .DOUT_VALID(dout_valid), .CAL_DONE(cal_done),
    .ALPHA_OUT(alpha_out), .OFFSET_OUT(offset_out));

  always #(HALF_CYCLE) clk = ~clk;

  // PARAMETER FILE
  // Every name must be present exactly once; an unknown or missing one stops the run.
  string given [$];
  string names [$];

  task automatic read_parameters(input string path);
    integer file, count;
    string line, name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "MODEL FAIL: cannot open %s", path);
    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      if (count > 1 && line.substr(0, 0) != "#") begin
        count = $sscanf(line, "%s %f", name, value);
        if (count != 2) $fatal(1, "MODEL FAIL: unread parameter line: %s", line);
        set_parameter(name, value);
        given.push_back(name);
      end
    end
    $fclose(file);
  endtask

  task automatic set_parameter(input string name, input real value);
    string prefix, index;
    integer k;
    prefix = "";
    k = -1;
    if (name.len() > 9) begin
      prefix = name.substr(0, 8);
      index = name.substr(9, name.len() - 1);
      k = index.atoi();
    end
    if (prefix == "weight_p_" && k >= 0 && k < LINES) begin
      weight_p[k] = value;
    end else if (prefix == "weight_n_" && k >= 0 && k < LINES) begin
      weight_n[k] = value;
    end else if (name == "top_cap_p") begin
      top_cap_p = value;
    end else if (name == "top_cap_n") begin
      top_cap_n = value;
    end else if (name == "temperature") begin
      temperature = value;
    end else if (name == "vrefp") begin
      vrefp = value;
    end else if (name == "vcm") begin
      vcm = value;
    end else if (name == "vrefn") begin
      vrefn = value;
    end else if (name == "trip_point") begin
      trip_point = value;
    end else if (name == "noise_rms") begin
      noise_rms = value;
    end else if (name == "noise_seed") begin
      noise_seed = $rtoi(value);
    end else if (name == "ktc_seed") begin
      ktc_seed = $rtoi(value);
    end else if (name == "cal_en") begin
      cal_en = $rtoi(value);
    end else if (name == "alpha_in") begin
      alpha_in = $rtoi(value);
    end else if (name == "offset_in") begin
      offset_in = $rtoi(value);
    end else if (name == "ktc_noise") begin
      ktc_noise = $rtoi(value);
    end else if (name == "cycle_limit") begin
      cycle_limit = $rtoi(value);
    end else begin
      $fatal(1, "MODEL FAIL: unknown parameter %s", name);
    end
  endtask

  task check_parameters;
    integer count;
    names.push_back("top_cap_p");
    names.push_back("top_cap_n");
    names.push_back("temperature");
    names.push_back("vrefp");
    names.push_back("vcm");
    names.push_back("vrefn");
    names.push_back("trip_point");
    names.push_back("noise_rms");
    names.push_back("noise_seed");
    names.push_back("ktc_seed");
    names.push_back("ktc_noise");
    names.push_back("cal_en");
    names.push_back("alpha_in");
    names.push_back("offset_in");
    names.push_back("cycle_limit");
    for (int k = 0; k < LINES; k++) begin
      names.push_back($sformatf("weight_p_%0d", k));
      names.push_back($sformatf("weight_n_%0d", k));
    end
    foreach (names[k]) begin
      count = 0;
      foreach (given[j]) if (given[j] == names[k]) count += 1;
      if (count != 1) $fatal(1, "MODEL FAIL: parameter %s must be given once", names[k]);
    end
    if (given.size() != names.size()) $fatal(1, "MODEL FAIL: a parameter is out of range or repeated");
  endtask

  task automatic read_inputs(input string path);
    integer file, count;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "MODEL FAIL: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%f\n", value);
      if (count != 1) $fatal(1, "MODEL FAIL: unread input after %0d values", inputs.size());
      inputs.push_back(value);
    end
    $fclose(file);
    if (inputs.size() == 0) $fatal(1, "MODEL FAIL: no inputs");
  endtask

  // GAUSSIAN DRAWS
  // Box-Muller on the simulator's own generator, one stream for each seed.
  function automatic real normal(input real first, input real second);
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  function automatic real noise_draw();
    real first, second;
    first = ($unsigned($random(noise_seed)) + 0.5) / 4294967296.0;
    second = ($unsigned($random(noise_seed)) + 0.5) / 4294967296.0;
    return normal(first, second);
  endfunction

  function automatic real ktc_draw();
    real first, second;
    first = ($unsigned($random(ktc_seed)) + 0.5) / 4294967296.0;
    second = ($unsigned($random(ktc_seed)) + 0.5) / 4294967296.0;
    return normal(first, second);
  endfunction

  // BOTTOM-PLATE LINES
  // On the N side UP goes to VREFN and DN to VREFP, as the core wires its
  // drivers. Only the P side's termination has a driver; the N side's sits
  // at VCM.
  real vin, vinp, vinn;

  function real line_voltage(input int k, input bit n_side);
    real toward_up, toward_down, tracked;
    logic up, down;
    toward_up = n_side ? vrefn : vrefp;
    toward_down = n_side ? vrefp : vrefn;
    tracked = n_side ? vinn : vinp;
    if (k < SAMPLING_UNIT) begin
      up = up_m[4 - k];
      down = dn_m[4 - k];
    end else if (k > SAMPLING_UNIT && k < TERMINATION) begin
      up = up_l[10 - k];
      down = dn_l[10 - k];
    end else if (k == TERMINATION && !n_side) begin
      up = up_t;
      down = dn_t;
    end else begin
      up = 1'b0;
      down = 1'b0;
    end
    if (sample && k <= SAMPLING_UNIT) return tracked;
    if (up && down) $fatal(1, "MODEL FAIL: line %0d driven up and down at %0t", k, $time);
    if (up) return toward_up;
    if (down) return toward_down;
    return vcm;
  endfunction

  // TOP PLATES
  // TOP sits at VCM while TOPRST is high. At its fall the charge is frozen with
  // kT/C noise, and from then on each line's move from its voltage at that
  // instant adds its weight.
  real frozen_p [LINES];
  real frozen_n [LINES];
  real top_start_p, top_start_n;

  always @(negedge toprst) begin
    for (int k = 0; k < LINES; k++) begin
      frozen_p[k] = line_voltage(k, 1'b0);
      frozen_n[k] = line_voltage(k, 1'b1);
    end
    top_start_p = vcm;
    top_start_n = vcm;
    if (ktc_rms_p > 0) top_start_p += ktc_rms_p * ktc_draw();
    if (ktc_rms_n > 0) top_start_n += ktc_rms_n * ktc_draw();
  end

  function real top_voltage(input bit n_side);
    real top;
    if (toprst) return vcm;
    top = n_side ? top_start_n : top_start_p;
    if (n_side)
      for (int k = 0; k < LINES; k++) top += weight_n[k] * (line_voltage(k, 1'b1) - frozen_n[k]);
    else
      for (int k = 0; k < LINES; k++) top += weight_p[k] * (line_voltage(k, 1'b0) - frozen_p[k]);
    return top;
  endfunction

  // COMPARATOR
  // The comparator_offset bench reports the input at which OUTP flips, so the
  // comparator's own offset acts against the input: DEC = 1 when
  // V(TOPN) - V(TOPP) - trip_point + noise > 0. It decides when CLKC rises,
  // which is when its latch is enabled, and DEC holds until the next decision.
  always @(posedge clkc) begin
    real residue;
    residue = top_voltage(1'b1) - top_voltage(1'b0) - trip_point;
    if (noise_rms > 0) residue += noise_rms * noise_draw();
    dec <= residue > 0;
  end

  // INPUT FRAMES
  // A frame samples the input when TOPRST falls with SAMPLE high; calibration
  // frames keep SAMPLE low and take no input. Its word is the next DOUT_VALID.
  always @(posedge sample) begin
    if (sampled_count < inputs.size()) vin = inputs[sampled_count];
    vinp = vcm + vin / 2;
    vinn = vcm - vin / 2;
  end

  always @(negedge toprst)
    if (sample && rst_n && (cal_en == 0 || cal_done) && sampled_count < inputs.size()) begin
      if (inputs[sampled_count] != vin) $fatal(1, "MODEL FAIL: input %0d not held while tracking", sampled_count);
      sampled_count += 1;
      word_pending = 1'b1;
    end

  always @(posedge clk)
    if (dout_valid && word_pending) begin
      $fdisplay(words_file, "word %0d %0d", sampled_count - 1, dout);
      word_pending = 1'b0;
    end

  // RUN
  integer cycles = 0;
  always @(posedge clk) cycles += 1;

  initial begin
    string parameter_path, input_path, word_path;
    if (!$value$plusargs("parameters=%s", parameter_path)) $fatal(1, "MODEL FAIL: no +parameters=");
    if (!$value$plusargs("inputs=%s", input_path)) $fatal(1, "MODEL FAIL: no +inputs=");
    if (!$value$plusargs("words=%s", word_path)) $fatal(1, "MODEL FAIL: no +words=");
    read_parameters(parameter_path);
    check_parameters();
    read_inputs(input_path);
    if (ktc_noise != 0) begin
      ktc_rms_p = $sqrt(BOLTZMANN * (temperature + 273.15) / top_cap_p);
      ktc_rms_n = $sqrt(BOLTZMANN * (temperature + 273.15) / top_cap_n);
    end
    vin = inputs[0];
    vinp = vcm + vin / 2;
    vinn = vcm - vin / 2;
    words_file = $fopen(word_path, "w");
    if (words_file == 0) $fatal(1, "MODEL FAIL: cannot write %s", word_path);

    #50 rst_n = 1'b1;

    if (cal_en != 0) begin
      wait (cal_done || cycles >= cycle_limit);
      if (!cal_done) $fatal(1, "MODEL FAIL: no CAL_DONE within %0d cycles", cycle_limit);
    end
    wait ((sampled_count == inputs.size() && !word_pending) || cycles >= cycle_limit);
    if (sampled_count != inputs.size() || word_pending)
      $fatal(1, "MODEL FAIL: %0d of %0d inputs converted within %0d cycles", sampled_count, inputs.size(), cycle_limit);

    $fdisplay(words_file, "cal_done %0d", cal_done);
    $fdisplay(words_file, "alpha_out %0d", alpha_out);
    $fdisplay(words_file, "offset_out %0d", $signed(offset_out));
    $fdisplay(words_file, "cycles %0d", cycles);
    $fclose(words_file);
    $finish;
  end

endmodule
