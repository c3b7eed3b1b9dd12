`timescale 1ns/1ps

// Modulator outputs in and after reset

module alcyra_reset;

  localparam int HELD = 4;
  localparam int RUNNING = 64;

  logic clk = 1'b0;
  logic rst_n;
  logic signed [23:0] pcm = 'x;
  logic modulator_bit, overload;
  int seed = 4242;
  int unknown = 0;
  int checked = 0;

  alcyra_modulator modulator (
    .clk(clk),
    .rst_n(rst_n),
    .pcm(pcm),
    .\bit (modulator_bit),
    .overload(overload)
  );

  always #97.65625 clk = ~clk;

  // Count every output bit that is X or Z
  task automatic inspect(input string phase, input int clock);
    int found = 0;
    if ($isunknown(modulator_bit)) found++;
    if ($isunknown(overload)) found++;
    checked += 2;
    unknown += found;
    if (found != 0)
      $display("alcyra_reset: %s, clock %0d: bit %b overload %b", phase, clock, modulator_bit, overload);
  endtask

  task automatic hold_in_reset(input string phase, input logic random_pcm);
    for (int n = 0; n < HELD; n++) begin
      pcm = random_pcm ? 24'($random(seed)) : 'x;
      @(negedge clk);
      inspect(phase, n);
    end
  endtask

  // Release between edges and run on random PCM
  task automatic release_and_run(input string phase);
    rst_n = 1'b1;
    for (int n = 0; n < RUNNING; n++) begin
      pcm = 24'($random(seed));
      @(negedge clk);
      inspect(phase, n);
    end
  endtask

  initial begin
    // Assert reset at power-up before the first edge, with pcm unknown
    #1 rst_n = 1'b0;
    #1 inspect("power-up reset before the first clock", 0);
    hold_in_reset("power-up reset with unknown pcm", 1'b0);
    hold_in_reset("power-up reset with random pcm", 1'b1);
    release_and_run("after the power-up reset");

    // Assert reset between edges while running
    #30 rst_n = 1'b0;
    pcm = 'x;
    #1 inspect("reset asserted between edges", 0);
    @(negedge clk);
    hold_in_reset("reset with unknown pcm", 1'b0);
    hold_in_reset("reset with random pcm", 1'b1);
    release_and_run("after the second reset");

    // Assert reset together with a rising edge
    @(posedge clk);
    rst_n = 1'b0;
    pcm = 'x;
    #1 inspect("reset asserted at a rising edge", 0);
    @(negedge clk);
    hold_in_reset("reset at an edge with unknown pcm", 1'b0);
    release_and_run("after the third reset");

    $display("alcyra_reset: %0d output bits checked, %0d unknown", checked, unknown);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
