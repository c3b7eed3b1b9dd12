* Whole channel with the co-simulated modulator, -6 dBFS tone

* Use the KLU solver: the extracted core splits OTA1 and the arrays into about 700 more devices,
* and KLU runs this deck about 20% faster than the default solver.
.options klu

.param vdd=1.8
.param vcm=0.8
.param period=195.3125n
.include $ROOT/spice/alcyra.spice
.include $ROOT/benches/sources.inc
.include $ROOT/benches/clock.inc
.include $ROOT/benches/modulator.inc
.model modulator d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tone.vvp"] delay=0.5n)

xdut vdd vss clk bit vrefp vrefn vcm vcmi ibias outp outn alcyra

* Let the filter settle for 128 cycles, then record 512
.control
save v(outp) v(outn) v(overload)
tran 1n 125.05u
let vd = v(outp) - v(outn)
wrdata tone.txt vd
meas tran overloads max v(overload) from=25u to=125u
.endc
.end
