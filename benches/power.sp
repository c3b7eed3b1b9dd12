* Channel supply power with a -6 dBFS tone

* Use the KLU solver, which runs the channel with its extracted core about 20% faster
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
.model modulator d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tone.vvp"] delay=0.5n)

xdut vdd vss clk bit vrefp vrefn vcm vcmi ibias outp outn alcyra

* Average over 100 cycles once the channel has started
.control
save v(vdd) i(vdd)
tran 1n 48.9u
let supply = -v(vdd) * i(vdd)
meas tran supply_w avg supply from=29.298875u to=48.830125u
let supply_uw = supply_w * 1e6
echo "supply_uw = $&supply_uw"
.endc
.end
