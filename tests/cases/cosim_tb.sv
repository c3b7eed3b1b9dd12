`timescale 1ns/1ps

// Clock and capture for the co-simulation wrapper

module cosim_tb #(
  parameter SOURCE = "tone",
  parameter int TONE_BIN = 3,
  parameter int RECORD = 2048,
  parameter real AMPLITUDE_DB = -6.0,
  parameter int DC_LEVEL = 0
);

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [1:0] dout;
  int cycles, file;
  string path;

  alcyra_cosim #(
    .SOURCE(SOURCE), .TONE_BIN(TONE_BIN), .RECORD(RECORD),
    .AMPLITUDE_DB(AMPLITUDE_DB), .DC_LEVEL(DC_LEVEL)
  ) wrapper (
    .din({rst_n, clk}),
    .dout(dout)
  );

  always #97.65625 clk = ~clk;

  // Release reset, then write overload and bit after every rising edge
  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "cosim_tb: +cycles=N is missing");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "cosim_tb: +out=FILE is missing");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cosim_tb: cannot open %s", path);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (cycles) begin
      @(negedge clk);
      $fwrite(file, "%b\n", dout);
    end
    $fclose(file);
    $finish;
  end

endmodule
