* Start at rest: every stage at the common mode, no differential charge

.ic v(xdut.v1p)={vcm} v(xdut.v1n)={vcm} v(xdut.xfilter.v2p)={vcm} v(xdut.xfilter.v2n)={vcm}
+ v(xdut.xfilter.v3p)={vcm} v(xdut.xfilter.v3n)={vcm} v(outp)={vcm} v(outn)={vcm}
+ v(xdut.xfrontend.vgp)=0.5 v(xdut.xfrontend.vgn)=0.5 v(xdut.xfilter.vg2p)=0.5 v(xdut.xfilter.vg2n)=0.5
+ v(xdut.xfilter.vg3p)=0.5 v(xdut.xfilter.vg3n)=0.5
.include $ROOT/benches/cmfb_start.inc
