// Alcyra fifth-order modulator

module alcyra_modulator
  import alcyra_ntf_pkg::*;
(
  input  logic               clk,
  input  logic               rst_n,
  input  logic signed [23:0] pcm,
  output logic               \bit ,
  output logic               overload
);

  localparam int W = STATE_WIDTH;
  localparam wide_t LIMIT = (wide_t'(1) <<< (W - 1)) - 1;
  localparam wide_t FEEDBACK = wide_t'(5) <<< (23 + GUARD);
  localparam int RUN_WIDTH = $clog2(SATURATION_RUN + 1);

  typedef logic signed [W-1:0] state_t;

  function automatic state_t clamp(input wide_t x);
    if (x > LIMIT) return state_t'(LIMIT);
    if (x < -LIMIT) return state_t'(-LIMIT);
    return state_t'(x);
  endfunction

  function automatic logic outside(input wide_t x);
    return x > LIMIT || x < -LIMIT;
  endfunction

  state_t x1, x2, x3, x4, x5;
  logic [RUN_WIDTH-1:0] run;

  wide_t u, y, error;
  wide_t raw1, raw2, raw3, raw4, raw5;
  state_t next2, next4;
  logic positive, clipped, fire;
  logic [RUN_WIDTH-1:0] next_run;

  always_comb begin
    // Scale input so that full-scale pcm is 0.6 of feedback
    u = (wide_t'(pcm) + (wide_t'(pcm) <<< 1)) <<< GUARD;

    // Quantize the feedforward sum
    y = u + scale_a1(wide_t'(x1)) + scale_a2(wide_t'(x2))
          + scale_a3(wide_t'(x3)) + scale_a4(wide_t'(x4))
          + scale_a5(wide_t'(x5));
    positive = y >= 0;
    error = positive ? u - FEEDBACK : u + FEEDBACK;

    // Integrate, feeding the second stage of each resonator from the updated first
    raw1 = wide_t'(x1) + scale_c1(error);
    raw2 = wide_t'(x2) + scale_c2(wide_t'(x1)) - scale_g1(wide_t'(x3));
    next2 = clamp(raw2);
    raw3 = wide_t'(x3) + scale_c3(wide_t'(next2));
    raw4 = wide_t'(x4) + scale_c4(wide_t'(x3)) - scale_g2(wide_t'(x5));
    next4 = clamp(raw4);
    raw5 = wide_t'(x5) + scale_c5(wide_t'(next4));

    // Count cycles in saturation
    clipped = outside(raw1) || outside(raw2) || outside(raw3) || outside(raw4) || outside(raw5);
    next_run = clipped ? run + 1'b1 : '0;
    fire = next_run == RUN_WIDTH'(SATURATION_RUN);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {x1, x2, x3, x4, x5} <= '0;
      run <= '0;
      \bit <= 1'b0;
      overload <= 1'b0;
    end else begin
      \bit <= positive;
      overload <= fire;
      if (fire) begin
        // Restart the loop from rest after a run of saturation
        {x1, x2, x3, x4, x5} <= '0;
        run <= '0;
      end else begin
        x1 <= clamp(raw1);
        x2 <= next2;
        x3 <= clamp(raw3);
        x4 <= next4;
        x5 <= clamp(raw5);
        run <= next_run;
      end
    end
  end

endmodule
