* Settling of biquad OTA3 on its largest step

* Tighten the tolerance: at the default the last entry into a 50 to 180 uV band moves by up to 10 ns
* with the order of the netlist lines.
.options reltol=1e-4 klu

* Hold the truncation error tight, or the clock generator's chopper divider can toggle twice in a
* cycle at a 1 ns step (ff, 1.98 V, -40 C)
.options trtol=1

.param vdd=1.8
.param vcm=0.8
.param period=195.3125n
.param bit_hold=1
.param measured=44
.include $ROOT/spice/alcyra.spice
.include $ROOT/benches/sources.inc
.include $ROOT/benches/settle.inc

* Record the stage output through both stretched phases
.control
save v(xdut.xfilter.v3p) v(xdut.xfilter.v3n)
tran 1n 11.6458u
let vout = v(xdut.xfilter.v3p) - v(xdut.xfilter.v3n)
wrdata settle.txt vout
.endc
.end
