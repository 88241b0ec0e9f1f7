// Testbench that runs the converter model on DC levels or on a coherent sine.
`timescale 1ns / 1ps

module khuta_model_bench;

  localparam real AMPLITUDE_V   = 1.0;  // 2 Vpp differential
  localparam int  CALDONE_LIMIT = 200;  // cycles after reset release

  logic       clk   = 1'b1;
  logic       rst_n = 1'b0;
  logic       en    = 1'b0;
  logic       calen = 1'b0;
  real        vin   = 0.0;
  logic [9:0] code;
  logic       done;
  logic [5:0] trim;
  logic       cal;
  logic       caldone;

  khuta_model model (.*);

  // CLOCK
  // 10 MHz with the 25 ns high phase as track. The clock stops at the end so
  // that the run ends without a $finish notice.
  bit stopped = 1'b0;

  always begin
    #25 clk = 1'b0;
    #75 clk = 1'b1;
    wait (!stopped);
  end

  // INPUTS
  real inputs [$];

  task automatic read_levels(string path);
    string line, text;
    int    file, number_of_line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "levels: cannot open %s", path);
    number_of_line = 0;
    while ($fgets(line, file) != 0) begin
      number_of_line++;
      text = model.trimmed(line);
      if (text.len() == 0) continue;
      if (!model.is_number(text)) $fatal(1, "levels: %s line %0d is not a number: %s", path, number_of_line, text);
      inputs.push_back(text.atoreal());
    end
    $fclose(file);
    if (inputs.size() == 0) $fatal(1, "levels: %s holds no level", path);
  endtask

  function automatic int common_divisor(int a, int b);
    while (b != 0) begin
      int rest = a % b;
      a = b;
      b = rest;
    end
    return a;
  endfunction

  task automatic make_sine(int samples, int cycles);
    if (samples < 8) $fatal(1, "sine: +samples=%0d is too short", samples);
    if (cycles < 1 || 2 * cycles >= samples || cycles % 2 == 0 || common_divisor(samples, cycles) != 1)
      $fatal(1, "sine: +cycles=%0d must be odd, below half of +samples=%0d and prime to it", cycles, samples);
    for (int n = 0; n < samples; n++)
      inputs.push_back(AMPLITUDE_V * $sin(6.283185307179586 * real'(cycles) * real'(n) / real'(samples)));
  endtask

  // RUN
  string       params_path, levels_path, out_path, mode;
  int          samples, cycles, switch_value;
  int unsigned seed;
  bit          noise_on, mismatch_on, calibrate;
  int          codes [$];
  int          incomplete_before, waited, file;

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode=levels or +mode=sine");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;

    // Agreement with the transistors is checked quiet and untrimmed; the sine runs with everything on.
    if (mode == "levels") begin
      if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "+mode=levels needs +levels=FILE");
      read_levels(levels_path);
      {noise_on, mismatch_on, calibrate} = 3'b000;
    end else if (mode == "sine") begin
      if (!$value$plusargs("samples=%d", samples)) $fatal(1, "+mode=sine needs +samples=N");
      if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "+mode=sine needs +cycles=M");
      make_sine(samples, cycles);
      {noise_on, mismatch_on, calibrate} = 3'b111;
    end else begin
      $fatal(1, "unknown +mode=%s, levels or sine expected", mode);
    end
    if ($value$plusargs("noise=%d", switch_value)) noise_on = switch_value != 0;
    if ($value$plusargs("mismatch=%d", switch_value)) mismatch_on = switch_value != 0;
    if ($value$plusargs("calen=%d", switch_value)) calibrate = switch_value != 0;

    model.configure(params_path, noise_on, mismatch_on, seed);

    // Power-up: EN and CALEN high from the start, reset released in the low phase
    en    = 1'b1;
    calen = calibrate;
    repeat (3) @(posedge clk);
    #40 rst_n = 1'b1;

    waited = 0;
    while (!caldone && waited < CALDONE_LIMIT) begin
      @(posedge clk);
      #2;
      waited++;
    end
    if (!caldone) $fatal(1, "CALDONE still low %0d cycles after reset release", CALDONE_LIMIT);
    $display("trim = %0d", trim);
    $display("caldone_cycles = %0d", waited);

    // One conversion an input; the code is read once DONE has cleared
    incomplete_before = model.incomplete;
    foreach (inputs[index]) begin
      vin = inputs[index];
      @(posedge clk);
      #2;
      codes.push_back(int'(code));
    end
    $display("incomplete = %0d", model.incomplete - incomplete_before);
    $display("conversions = %0d", codes.size());
    $display("power_uw = %g", model.power_uw);

    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "cannot write %s", out_path);
    foreach (codes[index]) $fdisplay(file, "%0d", codes[index]);
    $fclose(file);
    stopped = 1'b1;
  end

endmodule
