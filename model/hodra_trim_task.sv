// Hodra production trim on the model

`timescale 1ps / 1fs

module hodra_trim_task;
  import hodra_model_pkg::*;

  localparam int CHIPS = 63;
  localparam real INTEGRATION = (CHIPS - 0.5) * CHIP;
  localparam real DC_INPUT = 0.02;
  localparam real GAIN_AIM = 1.0145;
  localparam int GAIN_MID = 8;
  localparam int OFFSET_MID = 16;
  localparam int RELEASE_STEPS = 2 * STEPS_PER_TICK + STEPS_PER_TICK / 4;
  localparam int WINDOW_STEPS = 4 * CHIPS * STEPS_PER_TICK;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              long = 1'b0;
  logic [7:0]        member = 8'd0;
  logic              freeze = 1'b1;
  logic [4:0]        offset_trim = 5'(OFFSET_MID);
  logic [3:0]        gain_trim = 4'(GAIN_MID);
  real               vin = 0.0;
  real               vout, weighted_input;
  logic              sample;
  channel_parameters parameters;
  logic              advance = 1'b0;
  real               step = STEP;
  logic              noise_on = 1'b0;
  longint unsigned   seed = 0;

  hodra_model channel (
      .clk(clk), .rst_n(rst_n), .long(long), .member(member), .freeze(freeze),
      .offset_trim(offset_trim), .gain_trim(gain_trim), .vin(vin), .vout(vout), .sample(sample),
      .parameters(parameters), .advance(advance), .step(step), .noise_on(noise_on), .seed(seed),
      .weighted_input(weighted_input)
  );

  // Step the clock
  // Each tick is 32 steps with clk high for the first 16, so every clock edge
  // falls on a step boundary.
  int steps = 0;
  int window_start = 0;
  bit started = 0;

  initial begin
    wait (started);
    forever begin
      clk = steps % STEPS_PER_TICK < STEPS_PER_TICK / 2;
      advance = 1'b1;
      #(STEP * 0.5e12);
      advance = 1'b0;
      #(STEP * 0.5e12);
      steps++;
      if (steps - window_start > 2 * WINDOW_STEPS)
        $fatal(1, "hodra_trim_task: no sample strobe within %0d steps", 2 * WINDOW_STEPS);
    end
  end

  // Run one frozen window at the given codes and input
  // Called at a capture, inside the hold quarter, so the codes and vin settle
  // before the reset that starts the next window.
  task automatic window(input int offset_code, input int gain_code, input real level, output real value);
    offset_trim = 5'(offset_code);
    gain_trim = 4'(gain_code);
    vin = level;
    window_start = steps;
    @(negedge sample);
    value = vout;
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  initial begin
    string parameter_path;
    int noise_flag, offset_code, gain_code;
    real value, zero, loaded, gain, untrimmed, best_window, best_gain, trimmed;

    // Read options
    if (!$value$plusargs("params=%s", parameter_path)) $fatal(1, "hodra_trim_task: +params=FILE is needed");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "hodra_trim_task: +seed=N is needed");
    if (!$value$plusargs("noise=%d", noise_flag) || noise_flag < 0 || noise_flag > 1)
      $fatal(1, "hodra_trim_task: +noise=0 or +noise=1 is needed");
    noise_on = noise_flag[0];
    parameters = read_parameters(parameter_path);
    $display("hodra_trim_task: model parameters from %s, noise %s", parameter_path, noise_label(noise_on));

    // Release reset between clock edges
    started = 1;
    repeat (RELEASE_STEPS) @(posedge advance);
    rst_n = 1'b1;

    // Search the offset code, input shorted
    offset_code = 0;
    best_window = 0.0;
    for (int code = 0; code < OFFSET_CODES; code++) begin
      window(code, GAIN_MID, 0.0, value);
      $display("hodra_trim_task: offset code %0d, zero window %.4f mV", code, 1e3 * value);
      if (code == OFFSET_MID) untrimmed = value;
      if (code == 0 || magnitude(value) < magnitude(best_window)) begin
        offset_code = code;
        best_window = value;
      end
    end

    // Search the gain code against 20 mV
    // The gain is the 20 mV window less the zero window at the same code,
    // because the 20 mV window alone carries the offset as well.
    gain_code = 0;
    best_gain = 0.0;
    for (int code = 0; code < GAIN_CODES; code++) begin
      window(offset_code, code, 0.0, zero);
      window(offset_code, code, DC_INPUT, loaded);
      gain = (loaded - zero) / (DC_INPUT * INTEGRATION);
      $display("hodra_trim_task: gain code %0d, gain %.2f%% of nominal", code, 100.0 * gain / NOMINAL_GAIN);
      if (code == 0 || magnitude(gain - GAIN_AIM * NOMINAL_GAIN)
                       < magnitude(best_gain - GAIN_AIM * NOMINAL_GAIN)) begin
        gain_code = code;
        best_gain = gain;
      end
    end

    // Measure the zero window at the chosen codes
    window(offset_code, gain_code, 0.0, trimmed);

    $display("offset_code = %0d", offset_code);
    $display("gain_code = %0d", gain_code);
    $display("model_untrimmed_offset_mv = %.6g", 1e3 * untrimmed);
    $display("model_trimmed_offset_mv = %.6g", 1e3 * trimmed);
    $display("model_gain_per_s = %.6g", best_gain);
    $display("model_gain_error_pct = %.6g", 100.0 * (best_gain / NOMINAL_GAIN - 1.0));
    $display("hodra_trim_task: figures are the model's, frozen windows of %0d chips, %0d steps", CHIPS, steps);
    $finish;
  end

endmodule
