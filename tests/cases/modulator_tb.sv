`timescale 1ns/1ps

// Modulator driven from a PCM file

module modulator_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic signed [23:0] pcm = '0;
  logic modulator_bit, overload;
  int cycles, source, capture;
  string input_path, output_path;

  alcyra_modulator modulator (
    .clk(clk),
    .rst_n(rst_n),
    .pcm(pcm),
    .\bit (modulator_bit),
    .overload(overload)
  );

  always #97.65625 clk = ~clk;

  // Apply one sample before every rising edge, then write overload and bit
  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "modulator_tb: +cycles=N is missing");
    if (!$value$plusargs("pcm=%s", input_path)) $fatal(1, "modulator_tb: +pcm=FILE is missing");
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "modulator_tb: +out=FILE is missing");
    source = $fopen(input_path, "r");
    if (source == 0) $fatal(1, "modulator_tb: cannot open %s", input_path);
    capture = $fopen(output_path, "w");
    if (capture == 0) $fatal(1, "modulator_tb: cannot open %s", output_path);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    for (int n = 0; n < cycles; n++) begin
      if ($fscanf(source, "%h\n", pcm) != 1) $fatal(1, "modulator_tb: %s ends at sample %0d", input_path, n);
      if ($isunknown(pcm)) $fatal(1, "modulator_tb: sample %0d of %s is not a hex number", n, input_path);
      @(negedge clk);
      $fwrite(capture, "%b%b\n", overload, modulator_bit);
    end
    $fclose(source);
    $fclose(capture);
    $finish;
  end

endmodule
