* Channel output offset at 50% bit density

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

* Alternating bits, changed 1 ns after each rising clock edge
vbit bit_src 0 pulse(0 {vdd} 3n 0.5n 0.5n {period-0.5n} {2*period})
rbit bit_src bit 1k

xdut vdd vss clk bit vrefp vrefn vcm vcmi ibias outp outn alcyra

* Start at the settled common mode so the run needs no power-up
.include $ROOT/benches/rest_start.inc

* Mean over the last 24 of 96 cycles
* Each sample's own offsets start the filter from zero and the output needs about 70 cycles to come
* within 0.1 mV of its final value (doc/notes/chan-06).
.control
save v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.xfilter.v2p) v(xdut.xfilter.v2n) v(xdut.xfilter.v3p) v(xdut.xfilter.v3n) v(vcm)
tran 1n 18.8u
let vd = v(outp) - v(outn)
meas tran vos avg vd from=14.0645u to=18.752u
let vos_mv = vos * 1000
echo "vos_mv = $&vos_mv"

* Output common mode of each OTA against VCM, same window
let cm1 = (v(xdut.v1p) + v(xdut.v1n)) / 2
let cm2 = (v(xdut.xfilter.v2p) + v(xdut.xfilter.v2n)) / 2
let cm3 = (v(xdut.xfilter.v3p) + v(xdut.xfilter.v3n)) / 2
meas tran cm1avg avg cm1 from=14.0645u to=18.752u
meas tran cm2avg avg cm2 from=14.0645u to=18.752u
meas tran cm3avg avg cm3 from=14.0645u to=18.752u
meas tran vcmavg avg v(vcm) from=14.0645u to=18.752u
let ota1_cm_mv = (cm1avg - vcmavg) * 1000
let ota2_cm_mv = (cm2avg - vcmavg) * 1000
let ota3_cm_mv = (cm3avg - vcmavg) * 1000
echo "ota1_cm_mv = $&ota1_cm_mv"
echo "ota2_cm_mv = $&ota2_cm_mv"
echo "ota3_cm_mv = $&ota3_cm_mv"
.endc
.end
