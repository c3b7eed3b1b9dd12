`timescale 1ns/1ps

// Alcyra modulator with test source

module alcyra_cosim #(
  parameter SOURCE = "tone",
  parameter int TONE_BIN = 3,
  parameter int RECORD = 2048,
  parameter int START = 0,
  parameter real AMPLITUDE_DB = -6.0,
  parameter int DC_LEVEL = 0
) (
  input  logic [1:0] din,
  output logic [1:0] dout
);

  localparam real PI = 3.14159265358979323846;
  localparam int PCM_MAX = (1 << 23) - 1;
  localparam int PCM_MIN = -(1 << 23);

  logic clk, rst_n, modulator_bit, overload;
  logic signed [23:0] pcm;
  logic signed [23:0] table_pcm [RECORD];
  int index;

  assign {rst_n, clk} = din;
  assign dout = {overload, modulator_bit};

  // Fill one record of the coherent tone, clipped at PCM full scale
  initial begin
    real amplitude, value;
    amplitude = 2.0 ** 23 * 10.0 ** (AMPLITUDE_DB / 20.0);
    for (int n = 0; n < RECORD; n++) begin
      value = $floor(amplitude * $sin(2.0 * PI * TONE_BIN * n / RECORD) + 0.5);
      if (value > PCM_MAX) value = PCM_MAX;
      if (value < PCM_MIN) value = PCM_MIN;
      table_pcm[n] = 24'($rtoi(value));
    end
  end

  // Step the source on every rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      index <= START % RECORD;
      pcm <= '0;
    end else begin
      index <= (index + 1) % RECORD;
      case (SOURCE)
        "idle": pcm <= '0;
        "dc": pcm <= 24'(DC_LEVEL);
        default: pcm <= table_pcm[index];
      endcase
    end
  end

  alcyra_modulator modulator (
    .clk(clk),
    .rst_n(rst_n),
    .pcm(pcm),
    .\bit (modulator_bit),
    .overload(overload)
  );

endmodule
