* Co-simulated modulator bridges

* Reset released after two clocks
vrst rst_src 0 pwl(0 0 400n 0 400.5n {vdd})
rrst rst_src rst_n 1k

* One threshold, so an edge never passes through an unknown state
aclk [clk] [clk_d] modulator_input
arst [rst_n] [rst_n_d] modulator_input
.model modulator_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
amod [rst_n_d clk_d] [overload_d bit_d] modulator
abit [bit_d overload_d] [bit_src overload] modulator_output
.model modulator_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n)
rbit bit_src bit 1k
