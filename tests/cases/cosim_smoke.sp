Alcyra modulator d_cosim smoke test

.param vdd=1.8
.param period=195.3125n

* Clock and reset
VCLK clk_source 0 PULSE(0 {vdd} 50n 0.5n 0.5n {period/2-0.5n} {period})
RCLK clk_source CLK 1k
VRST rst_source 0 PWL(0 0 400n 0 400.5n {vdd})
RRST rst_source RST_N 1k

* Modulator between bridges
ACLK [CLK] [clk_d] input_bridge
ARST [RST_N] [rst_n_d] input_bridge
.model input_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
AMOD [rst_n_d clk_d] [overload_d bit_d] modulator
.model modulator d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tone.vvp"] delay=0.5n)
ABIT [bit_d overload_d] [BIT OVERLOAD] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n)

* Wire loads
CCLK CLK 0 20f
CRST RST_N 0 20f
CBIT BIT 0 20f

.control
set num_threads=1
tran 0.1n 80u 0 1n
meas tran density avg v(BIT) from=10u to=80u
meas tran overload_max max v(OVERLOAD) from=1u to=80u
let density_fraction = density / 1.8
print density_fraction overload_max
wrdata cosim_smoke.txt v(CLK) v(RST_N) v(BIT)
.endc

.end
