* CMFB start for benches that begin at a settled common mode

* Tie each OTA's CMFB input and level-shifted output gates to their references in the operating
* point and open the ties at 1 ps. Without them the op leaves these capacitor-only nodes on gmin, the
* output common mode falls to about 0.23 V in the first cycles, and mismatch turns that dip into a
* differential kick that takes some 80 cycles to leave the filter. The refresh capacitors correct
* only a part of a level-shift error per cycle, so the gates must start at their replicas.
vtie tie 0 pwl(0 1 1p 0)
.model cmfb_tie sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* OTA1: vcmfb settles at vref, PMOS gates at gr, NMOS gates at vx
stie1 xdut.xfrontend.xota1.vcmfb xdut.xfrontend.xota1.vref tie 0 cmfb_tie
stie1pn xdut.xfrontend.xota1.gpn xdut.xfrontend.xota1.gr tie 0 cmfb_tie
stie1pp xdut.xfrontend.xota1.gpp xdut.xfrontend.xota1.gr tie 0 cmfb_tie
stie1nn xdut.xfrontend.xota1.gnn xdut.xfrontend.xota1.vx tie 0 cmfb_tie
stie1np xdut.xfrontend.xota1.gnp xdut.xfrontend.xota1.vx tie 0 cmfb_tie

* OTA2: vcmfb settles at VCM, PMOS gates at gr, NMOS gates at vx
stie2 xdut.xfilter.xota2.vcmfb vcm tie 0 cmfb_tie
stie2pn xdut.xfilter.xota2.gn xdut.xfilter.xota2.gr tie 0 cmfb_tie
stie2pp xdut.xfilter.xota2.gp xdut.xfilter.xota2.gr tie 0 cmfb_tie
stie2nn xdut.xfilter.xota2.hn xdut.xfilter.xota2.vx tie 0 cmfb_tie
stie2np xdut.xfilter.xota2.hp xdut.xfilter.xota2.vx tie 0 cmfb_tie

* OTA3: vcmfb settles at vref
stie3 xdut.xfilter.xota3.vcmfb xdut.xfilter.xota3.vref tie 0 cmfb_tie
