* Settled start at bit density -0.6

* Start every stage at its settled level for density -0.6, as read at tt after 55 cycles
* The differential levels follow capacitor ratios and move by under 2 mV between corners, so the
* 20 cycles before the step leave the step within 0.1% of a fully settled one.
.ic v(xdut.v1p)={vcm-0.438} v(xdut.v1n)={vcm+0.438}
+ v(xdut.xfilter.v2p)={vcm-0.399} v(xdut.xfilter.v2n)={vcm+0.399}
+ v(xdut.xfilter.v3p)={vcm-0.377} v(xdut.xfilter.v3n)={vcm+0.377}
+ v(outp)={vcm-0.376} v(outn)={vcm+0.376}
+ v(xdut.xfrontend.vgp)=0.5 v(xdut.xfrontend.vgn)=0.5 v(xdut.xfilter.vg2p)=0.5 v(xdut.xfilter.vg2n)=0.5
+ v(xdut.xfilter.vg3p)=0.5 v(xdut.xfilter.vg3n)=0.5

* Hold each CMFB input at its reference for the operating point only
.include $ROOT/benches/cmfb_start.inc
