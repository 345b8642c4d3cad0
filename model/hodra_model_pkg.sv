// Hodra model parameters and noise

`timescale 1ns / 1fs

package hodra_model_pkg;

  localparam real TICK = 3.90625e-6;
  localparam int STEPS_PER_TICK = 32;
  localparam real STEP = TICK / STEPS_PER_TICK;
  localparam real CHIP = 4.0 * TICK;
  localparam real NOMINAL_GAIN = 1.0 / 200e-6;
  localparam int OFFSET_CODES = 32;
  localparam int GAIN_CODES = 16;

  // Differential outputs at which the OTA block run gives its gain, ota_gain applying at 0 V
  localparam int SWING_LEVELS = 8;
  localparam real SWING_LEVEL[SWING_LEVELS] = '{-0.8, -0.6, -0.4, -0.2, 0.2, 0.4, 0.6, 0.8};

  // One side's R and C, so the window gain is 1 / (R C)
  typedef struct {
    real resistance;
    real capacitance[GAIN_CODES];
    real ota_gain;
    real swing_gain[SWING_LEVELS];
    real offset[OFFSET_CODES];
    real saturation;
    real noise_density;
  } channel_parameters;

  typedef string word_list[$];

  function automatic bit is_blank(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  // Split a line at blanks
  function automatic word_list split(input string line);
    word_list words;
    int start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_blank(line[i])) begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
    return words;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Parse a decimal number strictly
  // atoreal() stops quietly at the first bad character, so the whole word is
  // checked against the decimal grammar first. nan and inf never pass.
  function automatic bit parse_real(input string text, output real value);
    int i = 0;
    int digits = 0;
    value = 0.0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      int exponent_digits = 0;
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    if (i != text.len()) return 0;
    value = text.atoreal();
    return value - value == 0.0;
  endfunction

  function automatic bit parse_integer(input string text, output int value);
    real number;
    value = 0;
    if (!parse_real(text, number)) return 0;
    if (number != $floor(number) || number < -2.0e9 || number > 2.0e9) return 0;
    value = int'(number);
    return 1;
  endfunction

  // Store one named value
  function automatic bit store(inout channel_parameters parameters, input string name, input real value);
    if (name == "resistance") parameters.resistance = value;
    else if (name == "ota_gain") parameters.ota_gain = value;
    else if (name == "saturation") parameters.saturation = value;
    else if (name == "noise_density") parameters.noise_density = value;
    else begin
      for (int k = 0; k < GAIN_CODES; k++)
        if (name == $sformatf("capacitance_%0d", k)) begin
          parameters.capacitance[k] = value;
          return 1;
        end
      for (int k = 0; k < OFFSET_CODES; k++)
        if (name == $sformatf("offset_%0d", k)) begin
          parameters.offset[k] = value;
          return 1;
        end
      for (int k = 0; k < SWING_LEVELS; k++)
        if (name == $sformatf("swing_gain_%0d", k)) begin
          parameters.swing_gain[k] = value;
          return 1;
        end
      return 0;
    end
    return 1;
  endfunction

  function automatic word_list parameter_names();
    word_list names = '{"resistance", "ota_gain", "saturation", "noise_density"};
    for (int k = 0; k < GAIN_CODES; k++) names.push_back($sformatf("capacitance_%0d", k));
    for (int k = 0; k < OFFSET_CODES; k++) names.push_back($sformatf("offset_%0d", k));
    for (int k = 0; k < SWING_LEVELS; k++) names.push_back($sformatf("swing_gain_%0d", k));
    return names;
  endfunction

  // Read a parameter file
  // Every name must appear exactly once, because a default would hide a
  // block run that failed to write its figure.
  function automatic channel_parameters read_parameters(input string path);
    channel_parameters parameters;
    int seen[string];
    word_list names, words;
    string line;
    int file, line_number = 0;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: cannot open the parameter file", path);
    while ($fgets(line, file) != 0) begin
      line_number++;
      words = split(line);
      if (words.size() == 0 || words[0][0] == "#") continue;
      if (words.size() != 2)
        $fatal(1, "%s: line %0d holds %0d words, a name and a value are needed", path, line_number, words.size());
      if (!parse_real(words[1], value))
        $fatal(1, "%s: line %0d: '%s' is not a finite number", path, line_number, words[1]);
      if (seen.exists(words[0]))
        $fatal(1, "%s: line %0d: %s is given again (first on line %0d)", path, line_number, words[0], seen[words[0]]);
      if (!store(parameters, words[0], value))
        $fatal(1, "%s: line %0d: unknown name %s", path, line_number, words[0]);
      seen[words[0]] = line_number;
    end
    $fclose(file);

    names = parameter_names();
    foreach (names[i])
      if (!seen.exists(names[i])) $fatal(1, "%s: %s is missing", path, names[i]);

    // Check signs the equations rely on
    if (parameters.resistance <= 0.0) $fatal(1, "%s: resistance must be positive", path);
    if (parameters.ota_gain <= 0.0) $fatal(1, "%s: ota_gain must be positive", path);
    for (int k = 0; k < SWING_LEVELS; k++)
      if (parameters.swing_gain[k] <= 0.0) $fatal(1, "%s: swing_gain_%0d must be positive", path, k);
    if (parameters.saturation <= 0.0) $fatal(1, "%s: saturation must be positive", path);
    if (parameters.noise_density < 0.0) $fatal(1, "%s: noise_density must not be negative", path);
    for (int k = 0; k < GAIN_CODES; k++)
      if (parameters.capacitance[k] <= 0.0) $fatal(1, "%s: capacitance_%0d must be positive", path, k);
    return parameters;
  endfunction

  // OTA gain at an output level
  // The block run gives the secant gain, output over input error, at fixed levels. Its inverse is
  // interpolated linearly between them and held beyond the outermost, so the leak follows the
  // cascodes as their Vds shrinks toward a few kT/q at full scale.
  function automatic real gain_at(input channel_parameters parameters, input real level);
    real nodes[SWING_LEVELS + 1];
    real inverse[SWING_LEVELS + 1];
    real fraction;
    for (int k = 0; k <= SWING_LEVELS; k++) begin
      if (k < SWING_LEVELS / 2) begin
        nodes[k] = SWING_LEVEL[k];
        inverse[k] = 1.0 / parameters.swing_gain[k];
      end else if (k == SWING_LEVELS / 2) begin
        nodes[k] = 0.0;
        inverse[k] = 1.0 / parameters.ota_gain;
      end else begin
        nodes[k] = SWING_LEVEL[k - 1];
        inverse[k] = 1.0 / parameters.swing_gain[k - 1];
      end
    end
    if (level <= nodes[0]) return 1.0 / inverse[0];
    if (level >= nodes[SWING_LEVELS]) return 1.0 / inverse[SWING_LEVELS];
    for (int k = 0; k < SWING_LEVELS; k++)
      if (level <= nodes[k + 1]) begin
        fraction = (level - nodes[k]) / (nodes[k + 1] - nodes[k]);
        return 1.0 / (inverse[k] + fraction * (inverse[k + 1] - inverse[k]));
      end
    return 1.0 / inverse[SWING_LEVELS];
  endfunction

  function automatic string noise_label(input logic noise_on);
    string label = "off";
    if (noise_on) label = "on (density estimated from ngspice .noise)";
    return label;
  endfunction

  // Seeded normal deviates, xorshift64* with Box-Muller
  class normal_source;
    longint unsigned state;
    real spare;
    bit spare_ready;

    function new(longint unsigned seed);
      restart(seed);
    endfunction

    // Scramble the seed with splitmix64 so that neighbouring seeds start far apart
    function void restart(longint unsigned seed);
      longint unsigned mixed = seed + 64'h9E3779B97F4A7C15;
      mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
      mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
      state = mixed ^ (mixed >> 31);
      if (state == 0) state = 64'h1;
      spare_ready = 0;
    endfunction

    // Draw a uniform deviate in (0, 1]
    function real uniform();
      state ^= state >> 12;
      state ^= state << 25;
      state ^= state >> 27;
      return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    function real next();
      real radius, angle;
      if (spare_ready) begin
        spare_ready = 0;
        return spare;
      end
      radius = $sqrt(-2.0 * $ln(uniform()));
      angle = 2.0 * 3.141592653589793 * uniform();
      spare = radius * $sin(angle);
      spare_ready = 1;
      return radius * $cos(angle);
    endfunction
  endclass

endpackage
