* Co-simulated modulator bridges

* Clock the modulator from a digital copy of the bench clock, with its edges where the analog clock
* crosses VDD/2. An adc_bridge on the analog clock gave the same bits and cost about 30% more run time.
aclock [rst_n_d clk_d] modulator_clock
.model modulator_clock d_source(input_file="$ROOT/build/rtl/clock.vec")
amod [rst_n_d clk_d] [overload_d bit_d] modulator
abit [bit_d overload_d] [bit_src overload] modulator_output
.model modulator_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n)
rbit bit_src bit 1k
