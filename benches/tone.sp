* Whole channel with the co-simulated modulator, one half of a -6 dBFS, 5 kHz tone record

* The tone bench (scripts/tone_bench.py) runs this deck twice at each corner, with the images
* tone_a.vvp and tone_b.vvp, whose sources start half a tone period apart. The corner header gives
* vdd and vcm.

* Use the KLU solver: the extracted core splits OTA1 and the arrays into about 700 more devices,
* and KLU runs this deck about 20% faster than the default solver.
.options klu

* Hold the truncation error tight. At the default trtol and a 1 ns step the clock generator's
* chopper divider toggles twice in some cycles (ff, 1.98 V, -40 C).
.options trtol=1

.param period=195.3125n
.include $ROOT/spice/alcyra.spice
.include $ROOT/benches/sources.inc
.include $ROOT/benches/clock.inc
.include $ROOT/benches/modulator.inc
.model modulator d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tone_a.vvp"] delay=0.5n)

xdut vdd vss clk bit vrefp vrefn vcm vcmi ibias outp outn alcyra

* Let the filter settle for 160 cycles, then record 512
.control
save v(outp) v(outn) v(bit) v(overload)
tran 1n 131.26u
let vd = v(outp) - v(outn)
wrdata tone.txt vd v(bit) v(overload)
.endc
.end
