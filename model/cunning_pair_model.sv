// Real-number model of the two-path loop around the logic core of rtl/. Each
// step is one decision: the deciding path quantizes v, lclk takes the code,
// and the phases change, as in the signal-flow table of the architecture.
module cunning_pair_model #(
  parameter int OVERLOAD_CLEAR = 2
);

  localparam real FULL_SCALE = 0.8;
  localparam real SAMPLE_RATE = 32000.0;
  localparam real TWO_PI = 6.283185307179586;

  // stimulus
  real level, amplitude, frequency, phase;
  real overload_level;
  int  decisions, overload_from, overload_to, reset_decisions;
  string codes_file;

  // block figures
  real gain1, gain2, settle1, clip;
  real ratio1, ratio2;
  real sample_noise, y1_noise, y2_noise;
  real offset [2][1:7];
  real unit [2][0:8];
  real segment [0:13];
  real tap [0:14];

  // loop state, index 0 even, 1 odd
  real y1 [2], y2 [2], sampled [2], v [2], u [2];

  // logic core
  logic       lclk, rst_n, half;
  logic [6:0] q_e, q_o;
  logic [7:0] s1e, s1o, s2e, s2o;
  logic       clr, chop_e, chop_o, path, valid;
  logic [2:0] code;

  logic_core #(.OVERLOAD_CLEAR(OVERLOAD_CLEAR)) core (
    .lclk, .rst_n, .half, .q_e, .q_o, .s1e, .s1o, .s2e, .s2o,
    .clr, .chop_e, .chop_o, .code, .path, .valid
  );

  // seeded gaussian noise, xorshift64 and Box-Muller
  longint unsigned state;

  function automatic real uniform();
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    state = state ^ (state << 17);
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(TWO_PI * uniform());
  endfunction

  function automatic real limit(input real value);
    if (value > clip) return clip;
    if (value < -clip) return -clip;
    return value;
  endfunction

  function automatic real get_real(input string name, input real default_value);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) value = default_value;
    return value;
  endfunction

  function automatic int get_int(input string name, input int default_value);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) value = default_value;
    return value;
  endfunction

  // DAC1: selected units at +1, the others at -1, the fixed unit at +1
  function automatic real dac1(input int side, input logic [7:0] select);
    real sum;
    sum = unit[side][8];
    for (int k = 0; k < 8; k++) sum += select[k] ? unit[side][k] : -unit[side][k];
    return sum / 7.0 * FULL_SCALE;
  endfunction

  // DAC2: ladder taps 2c and 14 - 2c
  function automatic real dac2(input logic [7:0] select);
    for (int c = 0; c < 8; c++) if (select[c]) return tap[2 * c] - tap[14 - 2 * c];
    return 0.0;
  endfunction

  function automatic real threshold(input int k);
    return tap[k + 3] - tap[11 - k];
  endfunction

  function automatic logic [6:0] quantize(input int side, input real value);
    logic [6:0] therm;
    for (int k = 1; k <= 7; k++) therm[k - 1] = value > threshold(k) + offset[side][k];
    return therm;
  endfunction

  function automatic real vin(input int m);
    if (m >= overload_from && m < overload_to) return overload_level;
    return level + amplitude * $sin(TWO_PI * frequency * m / SAMPLE_RATE + phase);
  endfunction

  // statistics over the valid record
  int  recorded, extreme, run, longest_run, valid_falls, clear_release;
  real largest_v;
  logic was_valid, was_clear;
  int  file;

  initial begin
    real total;
    int seed;

    level = get_real("level", 0.0);
    amplitude = get_real("amplitude", 0.0);
    frequency = get_real("frequency", 200.0);
    phase = get_real("phase", 0.0);
    overload_level = get_real("overload_level", 0.0);
    overload_from = get_int("overload_from", -1);
    overload_to = get_int("overload_to", -1);
    decisions = get_int("decisions", 1024);
    reset_decisions = get_int("reset_decisions", 3);
    if (!$value$plusargs("codes=%s", codes_file)) codes_file = "codes.txt";

    gain1 = get_real("gain1", 1e9);
    gain2 = get_real("gain2", 1e9);
    settle1 = get_real("settle1", 0.0);
    clip = get_real("clip", 10.0);
    ratio1 = get_real("ratio1", 16.0 / 14.0);
    ratio2 = get_real("ratio2", 3.0);
    sample_noise = get_real("sample_noise", 0.0);
    y1_noise = get_real("y1_noise", 0.0);
    y2_noise = get_real("y2_noise", 0.0);
    seed = get_int("seed", 1);
    state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    for (int k = 0; k < 20; k++) void'(uniform());

    for (int side = 0; side < 2; side++) begin
      for (int k = 1; k <= 7; k++)
        offset[side][k] = get_real($sformatf("offset_%s%0d", side ? "o" : "e", k), 0.0);
      for (int k = 0; k <= 8; k++)
        unit[side][k] = get_real($sformatf("unit_%s%0d", side ? "o" : "e", k), 1.0);
    end
    total = 0.0;
    for (int k = 0; k < 14; k++) begin
      segment[k] = get_real($sformatf("segment%0d", k), 1.0);
      total += segment[k];
    end
    tap[0] = 0.0;
    for (int k = 0; k < 14; k++) tap[k + 1] = tap[k] + FULL_SCALE * segment[k] / total;

    for (int side = 0; side < 2; side++) begin
      y1[side] = 0.0;
      y2[side] = 0.0;
      sampled[side] = 0.0;
      v[side] = 0.0;
    end
    recorded = 0; extreme = 0; run = 0; longest_run = 0;
    valid_falls = 0; clear_release = -1; largest_v = 0.0;
    was_valid = 0; was_clear = 0;

    file = $fopen(codes_file, "w");
    if (file == 0) $fatal(1, "cannot write %s", codes_file);

    lclk = 0; half = 0; q_e = '0; q_o = '0; rst_n = 0;
    #1;

    for (int m = 0; m < decisions; m++) begin
      int p, x;
      real step;
      p = m % 2;
      x = 1 - p;

      // decision of path p at the end of its phase B
      u[p] = y1[p] + 2.0 * y2[x] - dac2(p ? s2e : s2o);
      v[p] = u[p] - y2[p];
      if (p == 0) q_e = quantize(0, v[0]);
      else q_o = quantize(1, v[1]);
      half = (p == 0);
      if (m == reset_decisions) rst_n = 1;
      #1 lclk = 1;
      #1 lclk = 0;
      #1;

      // path p in phase A: integ2 integrates by its chopped feedback, integ1 samples
      y2[p] = limit((u[p] - y2[p] * (1.0 + 1.0 / gain2)) / (1.0 + (1.0 + ratio2) / gain2)
                    + y2_noise * gauss());
      sampled[p] = vin(m + 1) + sample_noise * gauss();

      // path x in phase B: integ1 integrates the input sampled a half period ago
      step = 0.5 * (sampled[x] - dac1(x, x ? s1o : s1e)) / (1.0 + (1.0 + ratio1) / gain1)
             - y1[x] * (1.0 - (1.0 + 1.0 / gain1) / (1.0 + (1.0 + ratio1) / gain1));
      y1[x] = limit(y1[x] + (1.0 - settle1) * step + y1_noise * gauss());

      // the clear shorts Ci and Cf of both paths
      if (clr) begin
        y1[0] = 0.0; y1[1] = 0.0; y2[0] = 0.0; y2[1] = 0.0;
      end

      if (was_clear && !clr) clear_release = m;
      if (was_valid && !valid) valid_falls++;
      if (valid && (v[p] > largest_v || -v[p] > largest_v)) largest_v = v[p] > 0.0 ? v[p] : -v[p];
      if (valid && (code == 0 || code == 7)) extreme++;
      if (valid) recorded++;
      run = (code == 0 || code == 7) ? run + 1 : 0;
      if (valid && run > longest_run) longest_run = run;
      was_valid = valid;
      was_clear = clr;
      $fdisplay(file, "%0d %0d %0d %.6f", code, path, valid, v[p]);
    end

    $fclose(file);
    $display("recorded = %0d", recorded);
    $display("extreme_share = %.6f", recorded > 0 ? real'(extreme) / recorded : 0.0);
    $display("largest_v = %.6f", largest_v);
    $display("longest_extreme_run = %0d", longest_run);
    $display("valid_falls = %0d", valid_falls);
    $display("clear_release = %0d", clear_release);
    $finish;
  end

endmodule
