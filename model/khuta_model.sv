// Real-number model of the converter around the start-up search.
`timescale 1ns / 1ps

module khuta_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       calen,
  input  real        vin,      // differential input, V
  output logic [9:0] code,     // D[9:0]
  output logic       done,
  output logic [5:0] trim,
  output logic       cal,
  output logic       caldone
);

  localparam int  BITS        = 10;
  localparam int  TRIM_CODES  = 64;
  localparam real LOW_PHASE_NS = 75.0;

  // PARAMETERS
  real gain, hd2, hd3, ktc_v;
  real offset_v, cal_shift_v, noise_v;
  real trim_v        [TRIM_CODES];
  real step_v        [BITS - 1];   // nominal step of C(k), k = 0..8
  real step_sigma_v  [BITS - 1];
  real vref_error_v  [BITS - 1];
  real start_ns, deadline_ns;
  real bit_period_ns [BITS];
  real power_uw;

  real step          [BITS - 1];   // step s(k) of this seed
  bit  noisy;
  int  incomplete;                 // conversions with an undecided bit

  // SEARCH AND COMPARATOR
  logic strobe;
  real  comparator_input;
  logic decision;
  logic d9;

  khuta_cal search (
    .clk, .rst_n, .en, .calen, .done, .d9, .trim, .cal, .caldone
  );

  khuta_model_comparator comparator (
    .clk(strobe), .vin(comparator_input), .trim, .cal, .d(decision)
  );

  initial begin
    code             = '0;
    done             = 1'b0;
    d9               = 1'b0;
    strobe           = 1'b0;
    comparator_input = 0.0;
    incomplete       = 0;
    noisy            = 1'b0;
  end

  // PARAMETER FILE
  real value [string];

  function automatic bit is_space(byte character);
    return character == 8'h20 || character == 8'h09 || character == 8'h0a || character == 8'h0d;
  endfunction

  function automatic string trimmed(string text);
    int first = 0;
    int last  = text.len() - 1;
    while (first <= last && is_space(text.getc(first))) first++;
    while (last >= first && is_space(text.getc(last))) last--;
    return (first > last) ? "" : text.substr(first, last);
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Accepts [sign] digits [. digits] [e [sign] digits], with a digit before or after the point.
  function automatic bit is_number(string text);
    int  at = 0;
    int  digits = 0;
    if (at < text.len() && (text.getc(at) == "+" || text.getc(at) == "-")) at++;
    while (at < text.len() && is_digit(text.getc(at))) begin at++; digits++; end
    if (at < text.len() && text.getc(at) == ".") begin
      at++;
      while (at < text.len() && is_digit(text.getc(at))) begin at++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (at < text.len() && (text.getc(at) == "e" || text.getc(at) == "E")) begin
      at++;
      digits = 0;
      if (at < text.len() && (text.getc(at) == "+" || text.getc(at) == "-")) at++;
      while (at < text.len() && is_digit(text.getc(at))) begin at++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return at == text.len();
  endfunction

  function automatic void required_names(ref string names[$]);
    names = '{"vdd", "vref", "gain", "hd2", "hd3", "ktc_v", "offset_v", "cal_shift_v", "noise_v",
              "start_ns", "deadline_ns", "power_uw"};
    for (int setting = 0; setting < TRIM_CODES; setting++) names.push_back($sformatf("trim_v_%02d", setting));
    for (int k = BITS - 2; k >= 0; k--) begin
      names.push_back($sformatf("step_v_%0d", k));
      names.push_back($sformatf("step_sigma_v_%0d", k));
      names.push_back($sformatf("vref_error_v_%0d", k));
    end
    for (int b = BITS - 1; b >= 0; b--) names.push_back($sformatf("bit_period_ns_%0d", b));
  endfunction

  // Figures that the block runs record beside the ones used here. They may be absent.
  function automatic void recorded_names(ref string names[$]);
    names = '{"noise_pole_v", "noise_window_s"};
  endfunction

  // Lookups go through a function, because Verilator 5.046 stops with an internal
  // error on an associative array indexed by $sformatf inside an unrolled loop.
  function automatic real named(string name);
    return value[name];
  endfunction

  task automatic read_parameters(string path);
    string names [$];
    bit    known [string];
    string missing;
    string line, text, name, number;
    int    file, number_of_line, equals, hash;

    recorded_names(names);
    foreach (names[index]) known[names[index]] = 1'b1;
    required_names(names);
    foreach (names[index]) known[names[index]] = 1'b1;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", path);

    number_of_line = 0;
    while ($fgets(line, file) != 0) begin
      number_of_line++;
      hash = -1;
      for (int at = 0; at < line.len() && hash < 0; at++) if (line.getc(at) == "#") hash = at;
      text = (hash < 0) ? trimmed(line) : (hash == 0 ? "" : trimmed(line.substr(0, hash - 1)));
      if (text.len() == 0) continue;

      equals = -1;
      for (int at = 0; at < text.len() && equals < 0; at++) if (text.getc(at) == "=") equals = at;
      if (equals <= 0 || equals == text.len() - 1)
        $fatal(1, "model parameters: %s line %0d is not 'name = value': %s", path, number_of_line, text);
      name   = trimmed(text.substr(0, equals - 1));
      number = trimmed(text.substr(equals + 1, text.len() - 1));

      if (!known.exists(name))
        $fatal(1, "model parameters: %s line %0d names an unknown parameter %s", path, number_of_line, name);
      if (value.exists(name))
        $fatal(1, "model parameters: %s line %0d sets %s a second time", path, number_of_line, name);
      if (!is_number(number))
        $fatal(1, "model parameters: %s line %0d gives %s the value '%s', which is not a number",
               path, number_of_line, name, number);
      value[name] = number.atoreal();
    end
    $fclose(file);

    missing = "";
    foreach (names[index]) if (!value.exists(names[index])) missing = {missing, " ", names[index]};
    if (missing.len() != 0) $fatal(1, "model parameters: %s does not set%s", path, missing);

    gain        = named("gain");
    hd2         = named("hd2");
    hd3         = named("hd3");
    ktc_v       = named("ktc_v");
    offset_v    = named("offset_v");
    cal_shift_v = named("cal_shift_v");
    noise_v     = named("noise_v");
    start_ns    = named("start_ns");
    deadline_ns = named("deadline_ns");
    power_uw    = named("power_uw");
    for (int setting = 0; setting < TRIM_CODES; setting++) trim_v[setting] = named($sformatf("trim_v_%02d", setting));
    for (int k = 0; k < BITS - 1; k++) begin
      step_v[k]       = named($sformatf("step_v_%0d", k));
      step_sigma_v[k] = named($sformatf("step_sigma_v_%0d", k));
      vref_error_v[k] = named($sformatf("vref_error_v_%0d", k));
    end
    for (int b = 0; b < BITS; b++) bit_period_ns[b] = named($sformatf("bit_period_ns_%0d", b));

    // Timing checks
    // The deadline must fall inside the low phase, because the next falling edge starts another conversion.
    if (start_ns <= 0.0) $fatal(1, "model parameters: %s: start_ns must be positive", path);
    for (int b = 0; b < BITS; b++)
      if (bit_period_ns[b] <= 0.0) $fatal(1, "model parameters: %s: bit_period_ns_%0d must be positive", path, b);
    if (deadline_ns <= 0.0 || deadline_ns > LOW_PHASE_NS)
      $fatal(1, "model parameters: %s: deadline_ns must lie in (0, %0.1f]", path, LOW_PHASE_NS);
  endtask

  // RANDOM NUMBERS
  // Mismatch and kT/C noise have their own streams, so the mismatch of a seed
  // does not depend on the noise switch.
  int unsigned sampling_state = 32'd1;
  int unsigned mismatch_state = 32'd1;

  function automatic real uniform(ref int unsigned state);
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return (real'(state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gaussian(ref int unsigned state);
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform(state)));
    return radius * $cos(6.283185307179586 * uniform(state));
  endfunction

  function automatic int unsigned stream(int unsigned seed, int unsigned salt);
    int unsigned mixed;
    mixed = (seed ^ salt) * 32'd2654435761;
    return (mixed == 0) ? 32'd1 : mixed;
  endfunction

  // CONFIGURATION
  task automatic configure(string path, bit noise_on, bit mismatch_on, int unsigned seed);
    read_parameters(path);
    noisy          = noise_on;
    sampling_state = stream(seed, 32'h6b74_6300);
    mismatch_state = stream(seed, 32'h6d69_7300);

    comparator.configure(offset_v, cal_shift_v, noise_on ? noise_v : 0.0, stream(seed, 32'h636d_7000));
    for (int setting = 0; setting < TRIM_CODES; setting++) comparator.set_trim(6'(setting), trim_v[setting]);

    // A VREF error shortens the step whatever its sign.
    for (int k = BITS - 2; k >= 0; k--)
      step[k] = step_v[k] + (mismatch_on ? step_sigma_v[k] * gaussian(mismatch_state) : 0.0) - vref_error_v[k];
  endtask

  // SAMPLING
  function automatic real sampled(real input_v);
    real top_plate;
    top_plate = gain * (input_v + hd2 * input_v ** 2 + hd3 * input_v ** 3);
    if (noisy) top_plate += ktc_v * gaussian(sampling_state);
    return top_plate;
  endfunction

  // DECISION
  real fall_ns;

  // Waits shorter than the 1 ps step are skipped, so no delay is ever zero.
  task automatic wait_until(real at_ns);  // after CLK fell
    real remaining_ns;
    remaining_ns = at_ns - ($realtime - fall_ns);
    if (remaining_ns >= 0.001) #(remaining_ns);
  endtask

  // The comparator registers its decision on the strobe, which is read 10 ps later.
  task automatic decide(real input_v, output logic result);
    comparator_input = input_v;
    strobe = 1'b1;
    #0.01;
    result = decision;
    strobe = 1'b0;
  endtask

  function automatic real earlier(real first_ns, real second_ns);
    return (first_ns < second_ns) ? first_ns : second_ns;
  endfunction

  // CONVERSION
  always @(negedge clk) begin
    real        residue;
    real        at_ns;
    int         decided;
    logic [9:0] bits;
    logic       result;

    fall_ns = $realtime;
    if (en) begin
      if (cal) begin
        // Inputs shorted, bit 9 alone
        if (start_ns <= deadline_ns) begin
          wait_until(start_ns);
          decide(0.0, result);
          d9 = result;
          wait_until(earlier(start_ns + bit_period_ns[9], deadline_ns));
          done = 1'b1;
        end
      end else begin
        residue = sampled(vin);
        bits    = '0;
        decided = 0;
        at_ns   = start_ns;
        for (int b = BITS - 1; b >= 0; b--) begin
          if (at_ns > deadline_ns) break;
          wait_until(at_ns);
          decide(residue, result);
          bits[b] = result;
          decided++;
          if (b > 0) residue += result ? -step[b - 1] : step[b - 1];
          at_ns += bit_period_ns[b];
        end
        code = bits;
        d9   = bits[9];

        // DONE at the end of bit 0, held back to the deadline
        if (decided < BITS) begin
          incomplete++;
        end else begin
          wait_until(earlier(at_ns, deadline_ns));
          done = 1'b1;
        end
      end
    end
  end

  // DONE is cleared 1 ns into track, away from the search's clock edge.
  always @(posedge clk) begin
    #1;
    done = 1'b0;
  end

endmodule
