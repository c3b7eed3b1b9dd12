* CMFB start for benches that begin at a settled common mode

* Tie each OTA's CMFB input to its reference in the operating point and open the tie at 1 ps
* Without it the op leaves the CMFB node on gmin, the output common mode falls to about 0.23 V in
* the first cycles, and mismatch turns that dip into a differential kick that takes some 80 cycles
* to leave the filter.
vtie tie 0 pwl(0 1 1p 0)
.model cmfb_tie sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
stie1 xdut.xfrontend.xota1.vcmfb xdut.xfrontend.xota1.vref tie 0 cmfb_tie
stie2 xdut.xfilter.xota2.vcmfb xdut.xfilter.xota2.vref tie 0 cmfb_tie
stie3 xdut.xfilter.xota3.vcmfb xdut.xfilter.xota3.vref tie 0 cmfb_tie
