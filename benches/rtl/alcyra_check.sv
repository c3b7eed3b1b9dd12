`timescale 1ns/1ps

// Modulator against its reference model

module alcyra_check;

  localparam int PCM_MAX = (1 << 23) - 1;
  localparam int PCM_MIN = -(1 << 23);
  localparam int MAX_CYCLES = 32768;
  localparam int SETTLE = 1024;
  localparam int RESET_CYCLES = 3;
  localparam int SHOWN = 5;
  localparam real PI = 3.14159265358979323846;
  localparam real FULL_SCALE = 0.6;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic signed [23:0] pcm = '0;
  logic modulator_bit, overload;

  alcyra_modulator modulator (
    .clk(clk),
    .rst_n(rst_n),
    .pcm(pcm),
    .\bit (modulator_bit),
    .overload(overload)
  );

  always #97.65625 clk = ~clk;

  // Reference model

  // The model takes its shift terms from the table that scripts/ntf_synth.py writes
  // with --terms, never from the package, so a package that was edited by hand or
  // written wrongly disagrees with it. A new NTF needs no second edit in the bench.
  localparam int COEFFICIENTS = 12;
  localparam int MAX_TERMS = 8;
  localparam int A1 = 0, A2 = 1, A3 = 2, A4 = 3, A5 = 4;
  localparam int C1 = 5, C2 = 6, C3 = 7, C4 = 8, C5 = 9;
  localparam int G1 = 10, G2 = 11;

  int term_count [COEFFICIENTS];
  int term_sign [COEFFICIENTS][MAX_TERMS];
  int term_exponent [COEFFICIENTS][MAX_TERMS];
  int state_width, guard, saturation_run;
  longint limit, feedback;

  longint state [5];
  int run;
  logic model_bit, model_overload;

  function automatic int coefficient_index(input string name);
    int number;
    if (name.len() != 2) return -1;
    number = name[1] - "0";
    if (name[0] == "a" && number >= 1 && number <= 5) return A1 + number - 1;
    if (name[0] == "c" && number >= 1 && number <= 5) return C1 + number - 1;
    if (name[0] == "g" && number >= 1 && number <= 2) return G1 + number - 1;
    return -1;
  endfunction

  // Read the table, stopping the run on anything but a well-formed row
  task automatic load_terms(input string path);
    int file, fields, index, first, second, row;
    string line, kind, name;
    state_width = 0;
    guard = -1;
    saturation_run = 0;
    for (int k = 0; k < COEFFICIENTS; k++) term_count[k] = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "alcyra_check: cannot open the terms file %s", path);
    row = 0;
    while ($fgets(line, file) != 0) begin
      row++;
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      kind = "";
      name = "";
      fields = $sscanf(line, "%s %s %d %d", kind, name, first, second);
      if (kind == "param" && fields == 3) begin
        if (name == "state_width") state_width = first;
        else if (name == "guard") guard = first;
        else if (name == "saturation_run") saturation_run = first;
        else $fatal(1, "alcyra_check: %s row %0d: unknown parameter %s", path, row, name);
      end else if (kind == "term" && fields == 4) begin
        index = coefficient_index(name);
        if (index < 0) $fatal(1, "alcyra_check: %s row %0d: unknown coefficient %s", path, row, name);
        if (first != 1 && first != -1) $fatal(1, "alcyra_check: %s row %0d: sign %0d", path, row, first);
        if (second < -40 || second > 4) $fatal(1, "alcyra_check: %s row %0d: exponent %0d", path, row, second);
        if (term_count[index] == MAX_TERMS) $fatal(1, "alcyra_check: %s: too many terms for %s", path, name);
        term_sign[index][term_count[index]] = first;
        term_exponent[index][term_count[index]] = second;
        term_count[index]++;
      end else begin
        $fatal(1, "alcyra_check: %s row %0d is garbled: %s", path, row, line);
      end
    end
    $fclose(file);

    // Check that every coefficient and parameter was given
    for (int k = 0; k < COEFFICIENTS; k++)
      if (term_count[k] == 0) $fatal(1, "alcyra_check: %s has no terms for coefficient %0d", path, k);
    if (state_width < 8 || state_width > 48 || guard < 0 || guard > 8 || saturation_run < 1)
      $fatal(1, "alcyra_check: %s lacks a parameter or holds one out of range", path);
    limit = (longint'(1) <<< (state_width - 1)) - 1;
    feedback = longint'(5) <<< (23 + guard);
  endtask

  // Sum of signed power-of-two terms, each shift rounded down on its own
  function automatic longint scale(input int index, input longint value);
    longint total, part;
    total = 0;
    for (int k = 0; k < term_count[index]; k++) begin
      if (term_exponent[index][k] >= 0) part = value <<< term_exponent[index][k];
      else part = value >>> -term_exponent[index][k];
      total = term_sign[index][k] > 0 ? total + part : total - part;
    end
    return total;
  endfunction

  function automatic longint saturate(input longint value);
    if (value > limit) return limit;
    if (value < -limit) return -limit;
    return value;
  endfunction

  task automatic reference_reset();
    for (int k = 0; k < 5; k++) state[k] = 0;
    run = 0;
    model_bit = 1'b0;
    model_overload = 1'b0;
  endtask

  // One rising edge: quantize, integrate, then count the saturation run
  task automatic reference_clock(input longint sample);
    longint u, y, v;
    longint raw [5];
    logic clipped;

    u = (3 * sample) <<< guard;
    y = u + scale(A1, state[0]) + scale(A2, state[1]) + scale(A3, state[2])
          + scale(A4, state[3]) + scale(A5, state[4]);
    v = y >= 0 ? feedback : -feedback;

    raw[0] = state[0] + scale(C1, u - v);
    raw[1] = state[1] + scale(C2, state[0]) - scale(G1, state[2]);
    raw[2] = state[2] + scale(C3, saturate(raw[1]));
    raw[3] = state[3] + scale(C4, state[2]) - scale(G2, state[4]);
    raw[4] = state[4] + scale(C5, saturate(raw[3]));

    clipped = 1'b0;
    for (int k = 0; k < 5; k++)
      if (raw[k] > limit || raw[k] < -limit) clipped = 1'b1;
    run = clipped ? run + 1 : 0;

    model_bit = y >= 0;
    model_overload = run == saturation_run;
    for (int k = 0; k < 5; k++)
      state[k] = model_overload ? 0 : saturate(raw[k]);
    if (model_overload) run = 0;
  endtask

  // Bench

  string terms_path;
  int seed;
  int failures = 0;
  int mismatches;
  int cycles;
  logic seen_bit [MAX_CYCLES];
  logic seen_overload [MAX_CYCLES];
  int seen_pcm [MAX_CYCLES];

  // Compare both outputs with the model, X and Z counting as a mismatch
  task automatic compare(input string name, input string phase);
    if (modulator_bit !== model_bit || overload !== model_overload) begin
      mismatches++;
      if (mismatches <= SHOWN)
        $display("alcyra_check: %s: %s clock %0d: bit %b overload %b, model %b %b",
                 name, phase, cycles, modulator_bit, overload, model_bit, model_overload);
    end
  endtask

  // Reset both, with arbitrary pcm, and compare the outputs in reset
  task automatic restart(input string name);
    mismatches = 0;
    cycles = 0;
    @(negedge clk);
    rst_n = 1'b0;
    reference_reset();
    for (int n = 0; n < RESET_CYCLES; n++) begin
      pcm = $random(seed);
      @(negedge clk);
      compare(name, "reset");
    end
    rst_n = 1'b1;
  endtask

  // Apply one sample between falling edges and compare after the rising edge
  task automatic step(input string name, input int value);
    if (cycles == MAX_CYCLES) $fatal(1, "alcyra_check: %s is longer than %0d clocks", name, MAX_CYCLES);
    pcm = 24'(value);
    @(posedge clk);
    reference_clock(longint'(pcm));
    @(negedge clk);
    compare(name, "run");
    seen_bit[cycles] = modulator_bit === 1'b1;
    seen_overload[cycles] = overload === 1'b1;
    seen_pcm[cycles] = int'(pcm);
    cycles++;
  endtask

  task automatic finish_case(input string name);
    $display("alcyra_check: %s: %0d clocks, %0d mismatched", name, cycles, mismatches);
    failures += mismatches;
  endtask

  // Measures over a range of the last case's clocks
  function automatic real density(input int first, input int last);
    int ones = 0;
    for (int n = first; n < last; n++) ones += seen_bit[n];
    return real'(ones) / (last - first);
  endfunction

  function automatic int pulses(input int first, input int last);
    int count = 0;
    for (int n = first; n < last; n++) count += seen_overload[n];
    return count;
  endfunction

  function automatic real mean_pcm(input int first, input int last);
    real total = 0.0;
    for (int n = first; n < last; n++) total += seen_pcm[n];
    return total / (last - first) / 2.0 ** 23;
  endfunction

  // Least-squares gain from PCM (full scale 1) to the bipolar bitstream
  function automatic real gain(input int first, input int last);
    real product = 0.0, power = 0.0, level;
    for (int n = first; n < last; n++) begin
      level = seen_pcm[n] / 2.0 ** 23;
      product += level * (seen_bit[n] ? 1.0 : -1.0);
      power += level * level;
    end
    return product / power;
  endfunction

  task automatic expect_near(input string name, input string what, input real value,
                             input real target, input real tolerance);
    string verdict = "met";
    if (!(value >= target - tolerance && value <= target + tolerance)) begin
      verdict = "FAILED";
      failures++;
    end
    $display("alcyra_check: %s: %s %.5f, expected %.5f +- %.5f, %s",
             name, what, value, target, tolerance, verdict);
  endtask

  task automatic expect_count(input string name, input string what, input int value,
                              input int least, input int most);
    string verdict = "met";
    if (value < least || value > most) begin
      verdict = "FAILED";
      failures++;
    end
    $display("alcyra_check: %s: %s %0d, expected %0d to %0d, %s",
             name, what, value, least, most, verdict);
  endtask

  // Stimulus cases

  task automatic silence();
    restart("silence");
    repeat (16384) step("silence", 0);
    finish_case("silence");
    expect_near("silence", "density", density(SETTLE, cycles), 0.5, 0.01);
    expect_count("silence", "overload pulses", pulses(0, cycles), 0, 0);
  endtask

  task automatic full_scale(input string name, input int level);
    restart(name);
    repeat (16384) step(name, level);
    finish_case(name);
    expect_near(name, "density", density(SETTLE, cycles), 0.5 + FULL_SCALE / 2 * level / 2.0 ** 23, 0.002);
    expect_count(name, "overload pulses", pulses(0, cycles), 0, 0);
  endtask

  // Twice full scale at 1.25 kHz, clipped at the PCM limits as a source must
  task automatic clipped_sine();
    real value;
    restart("clipped sine");
    for (int n = 0; n < 16384; n++) begin
      value = $floor(2.0 ** 24 * $sin(2.0 * PI * 4 * n / 16384) + 0.5);
      if (value > PCM_MAX) value = PCM_MAX;
      if (value < PCM_MIN) value = PCM_MIN;
      step("clipped sine", $rtoi(value));
    end
    finish_case("clipped sine");
    expect_near("clipped sine", "gain", gain(SETTLE, cycles), FULL_SCALE, 0.002);
    expect_count("clipped sine", "overload pulses", pulses(0, cycles), 0, 0);
  endtask

  task automatic random_pcm(input string name, input int amplitude);
    int value;
    restart(name);
    repeat (16384) begin
      value = $random(seed);
      step(name, amplitude == 0 ? value : value % amplitude);
    end
    finish_case(name);
    expect_near(name, "density", density(SETTLE, cycles),
                0.5 + FULL_SCALE / 2 * mean_pcm(SETTLE, cycles), 0.01);
    if (amplitude != 0) expect_count(name, "overload pulses", pulses(0, cycles), 0, 0);
  endtask

  // Full-scale square at fs/16 until the loop overloads, then half scale to recover
  task automatic overload_and_recovery();
    int square, consecutive;
    square = 8192;
    restart("overload");
    for (int n = 0; n < square; n++) step("overload", (n / 8) % 2 == 0 ? PCM_MAX : PCM_MIN);
    repeat (16384) step("overload", 1 << 22);
    finish_case("overload");

    consecutive = 0;
    for (int n = 1; n < cycles; n++) consecutive += seen_overload[n] && seen_overload[n - 1];
    expect_count("overload", "pulses under the square", pulses(0, square), 1, square);
    expect_count("overload", "pulses longer than one clock", consecutive, 0, 0);
    expect_count("overload", "pulses in recovery", pulses(square + 256, cycles), 0, 0);
    expect_near("overload", "density in recovery", density(cycles - 8192, cycles), 0.65, 0.002);
  endtask

  initial begin
    if (!$value$plusargs("terms=%s", terms_path)) $fatal(1, "alcyra_check: +terms=FILE is missing");
    load_terms(terms_path);
    $display("alcyra_check: reference model with %0d-bit states, guard %0d, saturation run %0d",
             state_width, guard, saturation_run);
    seed = 1729;

    silence();
    full_scale("positive full scale", PCM_MAX);
    full_scale("negative full scale", PCM_MIN);
    clipped_sine();
    random_pcm("uniform random", 0);
    random_pcm("small random", 4096);
    overload_and_recovery();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
