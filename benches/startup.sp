* Channel start-up with every supply, reference and input level ramped together

* Hold the truncation error tight, or the clock generator's chopper divider can toggle twice in a
* cycle at a 1 ns step (ff, 1.98 V, -40 C)
.options trtol=1

.param vdd=1.8
.param vcm=0.8
.param period=195.3125n
.param ramp_end=2u
.include $ROOT/spice/alcyra.spice

* Common ramp; every level below follows it, so none exceeds VDD
vramp ramp 0 pwl(0 0 {ramp_end} 1)
bvdd vdd_src 0 v={vdd}*v(ramp)
rvdd vdd_src vdd 1
vss vss 0 0
brefp refp_src 0 v=1.4*v(ramp)
rrefp refp_src vrefp 10
brefn refn_src 0 v=0.2*v(ramp)
rrefn refn_src vrefn 10
bcm cm_src 0 v={vcm}*v(ramp)
rcm cm_src vcm 10
bcmi cmi_src 0 v=0.5*v(ramp)
rcmi cmi_src vcmi 10
bbias bias_src 0 v={vdd}*v(ramp)
ibias bias_src ibias 10u

* Clock and bit levels follow the ramp
vclk clk_raw 0 pulse(0 1 2n 0.5n 0.5n {period/2-0.5n} {period})
bclk clk_src 0 v=v(clk_raw)*v(vdd_src)
rclk clk_src clk 1k
vrst rst_raw 0 pwl(0 0 {ramp_end} 0 {ramp_end+0.5n} 1)
brst rst_src 0 v=v(rst_raw)*v(vdd_src)
rrst rst_src rst_n 1k
aclk [clk] [clk_d] modulator_input
arst [rst_n] [rst_n_d] modulator_input
.model modulator_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
amod [rst_n_d clk_d] [overload_d bit_d] modulator
.model modulator d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/idle.vvp"] delay=0.5n)
abit [bit_d overload_d] [bit_raw overload] modulator_output
.model modulator_output dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.5n t_fall=0.5n)
bbit bit_src 0 v=v(bit_raw)*v(vdd_src)
rbit bit_src bit 1k

xdut vdd vss clk bit vrefp vrefn vcm vcmi ibias outp outn alcyra
cloadp outp 0 2p
cloadn outn 0 2p

* Output common mode of each OTA, judged per clock cycle
* The record ends 22 us after the ramp: a common mode still out of band there misses the 20 us row
* either way, so a longer run would change no verdict.
.control
save v(xdut.v1p) v(xdut.v1n) v(xdut.xfilter.v2p) v(xdut.xfilter.v2n) v(xdut.xfilter.v3p) v(xdut.xfilter.v3n) v(vcm)
tran 1n 24u
let cm1 = (v(xdut.v1p) + v(xdut.v1n)) / 2 - v(vcm)
let cm2 = (v(xdut.xfilter.v2p) + v(xdut.xfilter.v2n)) / 2 - v(vcm)
let cm3 = (v(xdut.xfilter.v3p) + v(xdut.xfilter.v3n)) / 2 - v(vcm)
wrdata startup.txt cm1 cm2 cm3
.endc
.end
