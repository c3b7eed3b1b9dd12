`timescale 1ns/1ps

// Alcyra model run

// +params=FILE holds "name value" lines, +input=FILE one line a cycle ("pcm t1 t2 noise" with
// +source=pcm, where the modulator RTL makes the bit, or "bit t1 t2 noise" with +source=bit), and
// +output=FILE gets "mean bit" a cycle, the pins' per-cycle mean in V with the noise added.
module model_tb;

  localparam real VR = 1.2;

  alcyra_model model ();

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic signed [23:0] pcm = '0;
  logic modulator_bit, overload;

  alcyra_modulator modulator (
    .clk(clk),
    .rst_n(rst_n),
    .pcm(pcm),
    .\bit (modulator_bit),
    .overload(overload)
  );

  string params_path, input_path, output_path, source, name;
  int params_file, input_file, output_file, cycles, found, value_bit;
  real value, t1, t2, noise, mean;
  int value_pcm;

  // Set one parameter by name
  task automatic set(input string key, input real x);
    int n, j;
    string phase;
    if (key == "vcm") model.vcm = x;
    else if (key == "cd") model.cd = x;
    else if (key == "cdamp") model.cdamp = x;
    else if (key == "cint1") model.cint1 = x;
    else if (key == "cp1") model.cp1 = x;
    else if (key == "cin") model.cin = x;
    else if (key == "cfb") model.cfb = x;
    else if (key == "ca") model.ca = x;
    else if (key == "cp2") model.cp2 = x;
    else if (key == "cc") model.cc = x;
    else if (key == "cq") model.cq = x;
    else if (key == "cb") model.cb = x;
    else if (key == "cp3") model.cp3 = x;
    else if (key == "gain1") model.gain1 = x;
    else if (key == "gain2") model.gain2 = x;
    else if (key == "gain3") model.gain3 = x;
    else if (key == "period") model.period = x;
    else if (key == "phase1") model.phase1 = x;
    else if (key == "phase2") model.phase2 = x;
    // Settling tables: step.N.P.J, error.N.P.J, tau.N.P with OTA N 1..3, phase P int or hold
    else if ($sscanf(key, "step.%d.int.%d", n, j) == 2) model.step[n - 1][0][j] = x;
    else if ($sscanf(key, "step.%d.hold.%d", n, j) == 2) model.step[n - 1][1][j] = x;
    else if ($sscanf(key, "error.%d.int.%d", n, j) == 2) model.error[n - 1][0][j] = x;
    else if ($sscanf(key, "error.%d.hold.%d", n, j) == 2) model.error[n - 1][1][j] = x;
    else if ($sscanf(key, "lag.%d", j) == 1) model.lag[j] = x;
    else if ($sscanf(key, "tau.%d.%s", n, phase) == 2 && phase == "int") model.tau[n - 1][0] = x;
    else if ($sscanf(key, "tau.%d.%s", n, phase) == 2 && phase == "hold") model.tau[n - 1][1] = x;
    else $fatal(1, "model_tb: unknown parameter %s", key);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model_tb: +params=FILE is missing");
    if (!$value$plusargs("input=%s", input_path)) $fatal(1, "model_tb: +input=FILE is missing");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "model_tb: +output=FILE is missing");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_tb: +cycles=N is missing");
    if (!$value$plusargs("source=%s", source)) $fatal(1, "model_tb: +source=pcm|bit is missing");
    if (source != "pcm" && source != "bit") $fatal(1, "model_tb: +source must be pcm or bit, not %s", source);

    // Read the parameters
    params_file = $fopen(params_path, "r");
    if (params_file == 0) $fatal(1, "model_tb: cannot open %s", params_path);
    while (!$feof(params_file)) begin
      found = $fscanf(params_file, "%s %f\n", name, value);
      if (found == 2) set(name, value);
      else if (found > 0) $fatal(1, "model_tb: %s holds a line that is not 'name value'", params_path);
    end
    $fclose(params_file);

    input_file = $fopen(input_path, "r");
    if (input_file == 0) $fatal(1, "model_tb: cannot open %s", input_path);
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "model_tb: cannot open %s", output_path);

    // Release the modulator's reset, then run one DAC packet a clock
    model.start();
    #1 rst_n = 1'b0;
    #9 rst_n = 1'b1;
    for (int n = 0; n < cycles; n++) begin
      if (source == "pcm") begin
        found = $fscanf(input_file, "%d %f %f %f\n", value_pcm, t1, t2, noise);
        if (found != 4) $fatal(1, "model_tb: %s ends or breaks at cycle %0d", input_path, n);
        pcm = 24'(value_pcm);
        #1 clk = 1'b1;
        #1 clk = 1'b0;
        value_bit = modulator_bit;
      end else begin
        found = $fscanf(input_file, "%d %f %f %f\n", value_bit, t1, t2, noise);
        if (found != 4 || (value_bit != 0 && value_bit != 1))
          $fatal(1, "model_tb: %s ends or breaks at cycle %0d", input_path, n);
      end
      model.cycle(value_bit ? VR : -VR, t1, t2, mean);
      $fwrite(output_file, "%.9e %0d\n", mean + noise, value_bit);
      if (n % 16384 == 0) $display("model_tb: cycle %0d", n);
    end
    $fclose(input_file);
    $fclose(output_file);
    $display("model_tb: %0d cycles written to %s", cycles, output_path);
    $finish;
  end

endmodule
