* Channel output at positive full scale

* Use the KLU solver, which runs this deck about 30% faster with the same figure to 1 uV
.options klu

* Hold the truncation error tight, or the clock generator's chopper divider can toggle twice in a
* cycle at a 1 ns step (ff, 1.98 V, -40 C)
.options trtol=1

.param vdd=1.8
.param vcm=0.8
.param period=195.3125n
.include $ROOT/spice/alcyra.spice
.include $ROOT/benches/sources.inc
.include $ROOT/benches/clock.inc
.include $ROOT/benches/modulator.inc
.model modulator d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/full.vvp"] delay=0.5n)

xdut vdd vss clk bit vrefp vrefn vcm vcmi ibias outp outn alcyra

* Start at the settled common mode and average the last 64 of 160 cycles
.include $ROOT/benches/rest_start.inc
.control
save v(outp) v(outn)
tran 1n 31.3u
let vd = v(outp) - v(outn)
meas tran vout_v avg vd from=18.752u to=31.252u
.endc
.end
