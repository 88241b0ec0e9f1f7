// Comparator of the real-number model: threshold, trim and input noise.
`timescale 1ns / 1ps

module khuta_model_comparator (
  input  logic       clk,   // decides on the rising edge
  input  real        vin,   // differential input at the decision, V
  input  logic [5:0] trim,
  input  logic       cal,   // search running
  output logic       d      // 1 when vin is above the threshold
);

  // PARAMETERS
  // threshold(code) = offset_v + trim_v[code], both input-referred, from the
  // comparator and trim benches at the corner, plus cal_shift_v while CAL is high;
  // noise_v is the rms input noise.
  real         offset_v = 0.0;
  real         cal_shift_v = 0.0;
  real         trim_v [64];
  real         noise_v  = 0.0;
  int unsigned state    = 32'd1;

  initial
    for (int code = 0; code < 64; code++) trim_v[code] = 0.0;

  function automatic void configure(real offset, real cal_shift, real noise, int unsigned seed);
    offset_v    = offset;
    cal_shift_v = cal_shift;
    noise_v  = noise;
    state    = (seed == 0) ? 32'd1 : seed;
  endfunction

  function automatic void set_trim(logic [5:0] code, real volts);
    trim_v[code] = volts;
  endfunction

  // NOISE
  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return (real'(state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  function automatic real threshold();
    return offset_v + trim_v[trim] + (cal ? cal_shift_v : 0.0);
  endfunction

  // DECISION
  always_ff @(posedge clk)
    d <= (vin + noise_v * gaussian()) > threshold();

endmodule
