// Hodra model run from a stimulus file

`timescale 1ps / 1fs

module hodra_model_run;
  import hodra_model_pkg::*;

  localparam string COLUMNS = "time vin clk rst_n long member freeze offset_code gain_code";

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              long = 1'b0;
  logic [7:0]        member = 8'd0;
  logic              freeze = 1'b0;
  logic [4:0]        offset_trim = 5'd0;
  logic [3:0]        gain_trim = 4'd0;
  real               vin = 0.0;
  real               vout, weighted_input;
  logic              sample;
  channel_parameters parameters;
  logic              advance = 1'b0;
  real               step = 0.0;
  logic              noise_on = 1'b0;
  longint unsigned   seed = 0;

  hodra_model channel (
      .clk(clk), .rst_n(rst_n), .long(long), .member(member), .freeze(freeze),
      .offset_trim(offset_trim), .gain_trim(gain_trim), .vin(vin), .vout(vout), .sample(sample),
      .parameters(parameters), .advance(advance), .step(step), .noise_on(noise_on), .seed(seed),
      .weighted_input(weighted_input)
  );

  // Window rows
  // sample falls on a clock edge inside the hold quarter, where vout holds,
  // so the row's time is the capture time.
  int   window_file;
  int   windows = 0;
  real  row_time = 0.0;

  always @(negedge sample) begin
    windows++;
    $fwrite(window_file, "%0d %.12e %.12e %.12e\n", windows, row_time, vout, weighted_input);
  end

  word_list column_names = split(COLUMNS);

  function automatic int field(input string text, input int index, input int low, input int high,
                               input string path, input int line_number);
    int value;
    if (!parse_integer(text, value) || value < low || value > high)
      $fatal(1, "%s: line %0d: %s = '%s' is not an integer from %0d to %0d", path, line_number,
             column_names[index], text, low, high);
    return value;
  endfunction

  initial begin
    string parameter_path, stimulus_path, window_path, line;
    word_list words;
    int stimulus, noise_flag, line_number, rows;
    real first_time, now, level;

    // Read options
    if (!$value$plusargs("params=%s", parameter_path)) $fatal(1, "hodra_model_run: +params=FILE is needed");
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "hodra_model_run: +stimulus=FILE is needed");
    if (!$value$plusargs("windows=%s", window_path)) $fatal(1, "hodra_model_run: +windows=FILE is needed");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "hodra_model_run: +seed=N is needed");
    if (!$value$plusargs("noise=%d", noise_flag) || noise_flag < 0 || noise_flag > 1)
      $fatal(1, "hodra_model_run: +noise=0 or +noise=1 is needed");
    noise_on = noise_flag[0];

    parameters = read_parameters(parameter_path);
    $display("hodra_model_run: parameters from %s, noise %s", parameter_path, noise_label(noise_on));

    // Check the header
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "%s: cannot open the stimulus file", stimulus_path);
    if ($fgets(line, stimulus) == 0) $fatal(1, "%s: empty stimulus file", stimulus_path);
    words = split(line);
    if (words != column_names) $fatal(1, "%s: line 1 must be the header '%s'", stimulus_path, COLUMNS);

    window_file = $fopen(window_path, "w");
    if (window_file == 0) $fatal(1, "%s: cannot write the window file", window_path);
    $fwrite(window_file, "window time vout weighted_input\n");

    // Apply one row a step
    // The model integrates each step when advance rises, so a row's pins and
    // vin are set first, in this same process.
    line_number = 1;
    rows = 0;
    while ($fgets(line, stimulus) != 0) begin
      line_number++;
      words = split(line);
      if (words.size() != 9)
        $fatal(1, "%s: line %0d holds %0d fields, the header 9", stimulus_path, line_number, words.size());
      if (!parse_real(words[0], now))
        $fatal(1, "%s: line %0d: time '%s' is not a number", stimulus_path, line_number, words[0]);
      if (!parse_real(words[1], level))
        $fatal(1, "%s: line %0d: vin '%s' is not a number", stimulus_path, line_number, words[1]);

      // Hold the grid fixed
      if (rows == 0) first_time = now;
      else if (rows == 1) step = now - first_time;
      if (rows == 1 && !(step > 0.0)) $fatal(1, "%s: line 3: time does not increase", stimulus_path);
      if (rows >= 1 && (now - first_time - rows * step > 1e-6 * step || first_time + rows * step - now > 1e-6 * step))
        $fatal(1, "%s: line %0d: time %g s is off the fixed step of %g s", stimulus_path, line_number, now, step);

      vin = level;
      clk = field(words[2], 2, 0, 1, stimulus_path, line_number) != 0;
      rst_n = field(words[3], 3, 0, 1, stimulus_path, line_number) != 0;
      long = field(words[4], 4, 0, 1, stimulus_path, line_number) != 0;
      member = 8'(field(words[5], 5, 0, 255, stimulus_path, line_number));
      freeze = field(words[6], 6, 0, 1, stimulus_path, line_number) != 0;
      offset_trim = 5'(field(words[7], 7, 0, OFFSET_CODES - 1, stimulus_path, line_number));
      gain_trim = 4'(field(words[8], 8, 0, GAIN_CODES - 1, stimulus_path, line_number));
      if (rows == 0 && rst_n) $fatal(1, "%s: line 2: the record must begin with rst_n low", stimulus_path);
      row_time = now;
      advance = 1'b1;
      rows++;

      // Advance simulated time by whole steps
      // The first row has no step before it, so half a nominal step stands in
      // until the second row gives the grid.
      #((rows == 1 ? STEP : step) * 0.5e12);
      advance = 1'b0;
      #((rows == 1 ? STEP : step) * 0.5e12);
    end
    $fclose(stimulus);
    if (rows < 2) $fatal(1, "%s: fewer than two rows", stimulus_path);

    $fclose(window_file);
    $display("hodra_model_run: %0d steps of %g s, %0d windows, noise %s, seed %0d", rows, step, windows,
             noise_label(noise_on), seed);
    $finish;
  end

endmodule
