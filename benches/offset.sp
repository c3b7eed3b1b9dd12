* Channel output offset at 50% bit density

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
.ic v(xdut.v1p)={vcm} v(xdut.v1n)={vcm} v(xdut.xfilter.v2p)={vcm} v(xdut.xfilter.v2n)={vcm}
+ v(xdut.xfilter.v3p)={vcm} v(xdut.xfilter.v3n)={vcm} v(outp)={vcm} v(outn)={vcm}

* Mean over the last 24 of 64 cycles
.control
save v(outp) v(outn)
tran 1n 12.6u
let vd = v(outp) - v(outn)
meas tran vos avg vd from=7.8145u to=12.502u
let vos_mv = vos * 1000
echo "vos_mv = $&vos_mv"
.endc
.end
