v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA3, biquad output stage} -600 -1400 0 0 0.5 0.5 {}
C {ipin.sym} -600 -1300 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -1280 0 0 {name=p2 lab=INN}
C {opin.sym} -600 -1260 0 0 {name=p3 lab=OUTP}
C {opin.sym} -600 -1240 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -600 -1220 0 0 {name=p5 lab=VCM}
C {iopin.sym} -600 -1200 0 0 {name=p6 lab=IBIAS}
C {ipin.sym} -600 -1180 0 0 {name=p7 lab=PH}
C {ipin.sym} -600 -1160 0 0 {name=p8 lab=PHB}
C {ipin.sym} -600 -1140 0 0 {name=p9 lab=PI}
C {ipin.sym} -600 -1120 0 0 {name=p10 lab=PIB}
C {iopin.sym} -600 -1100 0 0 {name=p11 lab=VDD}
C {iopin.sym} -600 -1080 0 0 {name=p12 lab=VSS}
T {Bias from the 4 uA sink on IBIAS} -200 -1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -1200 0 0 {name=MPB L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -1170 2 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -220 -1200 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} -180 -1230 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} -180 -1200 2 0 {name=l4 lab=VDD}
T {4 uA diode, 4 um fingers in the mirrors that set stage currents} -140 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1200 0 0 {name=MPT L=1.05 W=28 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -1170 2 0 {name=l5 lab=tail}
C {lab_pin.sym} 280 -1200 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 320 -1230 2 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -1200 2 0 {name=l8 lab=VDD}
T {14 uA fixed half of the tail, L = 1.05 offsets its larger Vds} 360 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -1200 0 0 {name=MPZ L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -1170 2 0 {name=l9 lab=vx}
C {lab_pin.sym} 780 -1200 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 820 -1230 2 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 -1200 2 0 {name=l12 lab=VDD}
T {1 uA into the output NMOS replica, half the former branch for the channel's power} 860 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -1200 0 0 {name=MPR L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -1170 2 0 {name=l13 lab=vref}
C {lab_pin.sym} 1280 -1200 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 1320 -1230 2 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1320 -1200 2 0 {name=l16 lab=VDD}
T {2 uA into the load replica} 1360 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -1050 0 0 {name=MNR1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -1080 2 0 {name=l21 lab=vx}
C {lab_pin.sym} 780 -1050 0 0 {name=l22 lab=vx}
C {lab_pin.sym} 820 -1020 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 -1050 2 0 {name=l24 lab=VSS}
T {output NMOS at its idle density, gives the idle level of xp and xn} 860 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1050 0 0 {name=MNREF L=2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -1080 2 0 {name=l25 lab=vref}
C {lab_pin.sym} 1280 -1050 0 0 {name=l26 lab=vref}
C {lab_pin.sym} 1320 -1020 2 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1320 -1050 2 0 {name=l28 lab=VSS}
T {load replica at 1/9, also the CMFB reference} 1360 -1060 0 0 0.2 0.2 {}
T {CMFB steers half of the tail} 1800 -1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1050 0 0 {name=MNC L=2 W=3.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -1080 2 0 {name=l29 lab=vc}
C {lab_pin.sym} 1780 -1050 0 0 {name=l30 lab=vcmfb}
C {lab_pin.sym} 1820 -1020 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1820 -1050 2 0 {name=l32 lab=VSS}
T {2 x MNREF, so the loop settles with vcmfb at vref} 1860 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -1200 0 0 {name=MPC L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -1170 2 0 {name=l33 lab=vc}
C {lab_pin.sym} 1780 -1200 0 0 {name=l34 lab=vc}
C {lab_pin.sym} 1820 -1230 2 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1820 -1200 2 0 {name=l36 lab=VDD}
T {inverts the CMFB sense for the two-stage loop} 1860 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -1200 0 0 {name=MPTC L=1 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 -1170 2 0 {name=l37 lab=tail}
C {lab_pin.sym} 2280 -1200 0 0 {name=l38 lab=vc}
C {lab_pin.sym} 2320 -1230 2 0 {name=l39 lab=VDD}
C {lab_pin.sym} 2320 -1200 2 0 {name=l40 lab=VDD}
T {3 x MPC, tail and loads balance with the output common mode within 5 mV of VCM} 2360 -1210 0 0 0.2 0.2 {}
T {Cascode bias and class-AB reference} 2900 -1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -1200 0 0 {name=MPCS L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 -1170 2 0 {name=l253 lab=vcas}
C {lab_pin.sym} 2880 -1200 0 0 {name=l254 lab=IBIAS}
C {lab_pin.sym} 2920 -1230 2 0 {name=l255 lab=VDD}
C {lab_pin.sym} 2920 -1200 2 0 {name=l256 lab=VDD}
T {1 uA into the cascode bias, half the former branch for the channel's power} 2960 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -1050 0 0 {name=MNCS L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -1080 2 0 {name=l257 lab=vcas}
C {lab_pin.sym} 2880 -1050 0 0 {name=l258 lab=vcas}
C {lab_pin.sym} 2920 -1020 2 0 {name=l259 lab=VSS}
C {lab_pin.sym} 2920 -1050 2 0 {name=l260 lab=VSS}
T {W/L = 0.25 at 1 uA puts vcas about 40 mV above vref, so sp and sn sit near 135 mV} 2960 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -1200 0 0 {name=MPRD L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -1170 2 0 {name=l261 lab=gr}
C {lab_pin.sym} 3580 -1200 0 0 {name=l262 lab=gr}
C {lab_pin.sym} 3620 -1230 2 0 {name=l263 lab=VDD}
C {lab_pin.sym} 3620 -1200 2 0 {name=l264 lab=VDD}
T {output PMOS replica at 1/10 size, its current sets the class-AB idle} 3660 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1050 0 0 {name=MNRP L=5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -1080 2 0 {name=l265 lab=gr}
C {lab_pin.sym} 3580 -1050 0 0 {name=l266 lab=vref}
C {lab_pin.sym} 3620 -1020 2 0 {name=l267 lab=VSS}
C {lab_pin.sym} 3620 -1050 2 0 {name=l268 lab=VSS}
T {L = 5 lowers the replica current for the channel power, the frozen idle stays 13.2 uA at tt} 3660 -1060 0 0 0.2 0.2 {}
T {Input pair in weak inversion, cascoded loads} -200 -930 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -830 0 0 {name=MIN L=1 W=384 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -800 2 0 {name=l41 lab=xn}
C {lab_pin.sym} -220 -830 0 0 {name=l42 lab=INN}
C {lab_pin.sym} -180 -860 2 0 {name=l43 lab=tail}
C {lab_pin.sym} -180 -830 2 0 {name=l44 lab=VDD}
T {weak inversion at 15 uA, L = 1 as the cascodes give the DC gain} -140 -840 0 0 0.2 0.2 {}
T {Wells at VDD, so no drain junction couples the input common mode into xp and xn} -200 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -830 0 0 {name=MIP L=1 W=384 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -800 2 0 {name=l45 lab=xp}
C {lab_pin.sym} 480 -830 0 0 {name=l46 lab=INP}
C {lab_pin.sym} 520 -860 2 0 {name=l47 lab=tail}
C {lab_pin.sym} 520 -830 2 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 -690 0 0 {name=MCN L=0.5 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -720 2 0 {name=l269 lab=xn}
C {lab_pin.sym} -220 -690 0 0 {name=l270 lab=vcas}
C {lab_pin.sym} -180 -660 2 0 {name=l271 lab=sn}
C {lab_pin.sym} -180 -690 2 0 {name=l272 lab=VSS}
T {cascode, its source takes the compensation current} -140 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -690 0 0 {name=MCP L=0.5 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -720 2 0 {name=l273 lab=xp}
C {lab_pin.sym} 480 -690 0 0 {name=l274 lab=vcas}
C {lab_pin.sym} 520 -660 2 0 {name=l275 lab=sp}
C {lab_pin.sym} 520 -690 2 0 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -550 0 0 {name=MLN L=2 W=10.5 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -580 2 0 {name=l49 lab=sn}
C {lab_pin.sym} -220 -550 0 0 {name=l50 lab=vref}
C {lab_pin.sym} -180 -520 2 0 {name=l51 lab=VSS}
C {lab_pin.sym} -180 -550 2 0 {name=l52 lab=VSS}
T {7 x MNREF, 15 uA each, the lowest current that settles within the phase} -140 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -550 0 0 {name=MLP L=2 W=10.5 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -580 2 0 {name=l53 lab=sp}
C {lab_pin.sym} 480 -550 0 0 {name=l54 lab=vref}
C {lab_pin.sym} 520 -520 2 0 {name=l55 lab=VSS}
C {lab_pin.sym} 520 -550 2 0 {name=l56 lab=VSS}
T {Class-AB output stage} -200 -420 0 0 0.3 0.3 {}
T {PMOS outputs twice the NMOS width, so they source as hard as the NMOS sinks after the charge packet} -200 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -320 0 0 {name=MONP L=1 W=40 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -290 2 0 {name=l57 lab=OUTN}
C {lab_pin.sym} -220 -320 0 0 {name=l58 lab=gn}
C {lab_pin.sym} -180 -350 2 0 {name=l59 lab=VDD}
C {lab_pin.sym} -180 -320 2 0 {name=l60 lab=VDD}
T {13 uA idle} -140 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -180 0 0 {name=MONN L=0.5 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -210 2 0 {name=l61 lab=OUTN}
C {lab_pin.sym} -220 -180 0 0 {name=l62 lab=xn}
C {lab_pin.sym} -180 -150 2 0 {name=l63 lab=VSS}
C {lab_pin.sym} -180 -180 2 0 {name=l64 lab=VSS}
T {LVT keeps xp and xn low, so the input pair stays saturated} -140 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 50 -320 0 0 {name=CBN model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 50 -350 0 0 {name=l65 lab=xn}
C {lab_pin.sym} 50 -290 0 0 {name=l66 lab=gn}
T {0.5 pF level shift} 90 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -20 0 0 {name=CMN model=cap_mim_m3_1 W=21.4 L=21.4 MF=2 spiceprefix=X}
C {lab_pin.sym} -300 -50 0 0 {name=l67 lab=sn}
C {lab_pin.sym} -300 10 0 0 {name=l68 lab=OUTN}
T {1.85 pF, set by the noise budget} -260 -30 0 0 0.2 0.2 {}
T {Current-buffer compensation on the cascode source, no RHP zero and no nulling device} -300 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 120 0 0 {name=CBRN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 90 0 0 {name=l73 lab=ban}
C {lab_pin.sym} 250 150 0 0 {name=l74 lab=bbn}
T {refreshes CB to vx - gr} 290 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 260 0 0 {name=MNB1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 230 2 0 {name=l75 lab=ban}
C {lab_pin.sym} -220 260 0 0 {name=l76 lab=PI}
C {lab_pin.sym} -180 290 2 0 {name=l77 lab=vx}
C {lab_pin.sym} -180 260 2 0 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -60 260 0 0 {name=MPB1N L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 290 2 0 {name=l79 lab=ban}
C {lab_pin.sym} -80 260 0 0 {name=l80 lab=PIB}
C {lab_pin.sym} -40 230 2 0 {name=l81 lab=vx}
C {lab_pin.sym} -40 260 2 0 {name=l82 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 380 0 0 {name=MNB2N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 350 2 0 {name=l83 lab=bbn}
C {lab_pin.sym} -220 380 0 0 {name=l84 lab=PI}
C {lab_pin.sym} -180 410 2 0 {name=l85 lab=gr}
C {lab_pin.sym} -180 380 2 0 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -60 380 0 0 {name=MPB2N L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 410 2 0 {name=l87 lab=bbn}
C {lab_pin.sym} -80 380 0 0 {name=l88 lab=PIB}
C {lab_pin.sym} -40 350 2 0 {name=l89 lab=gr}
C {lab_pin.sym} -40 380 2 0 {name=l90 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 500 0 0 {name=MNB3N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 470 2 0 {name=l91 lab=ban}
C {lab_pin.sym} -220 500 0 0 {name=l92 lab=PH}
C {lab_pin.sym} -180 530 2 0 {name=l93 lab=xn}
C {lab_pin.sym} -180 500 2 0 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -60 500 0 0 {name=MPB3N L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 530 2 0 {name=l95 lab=ban}
C {lab_pin.sym} -80 500 0 0 {name=l96 lab=PHB}
C {lab_pin.sym} -40 470 2 0 {name=l97 lab=xn}
C {lab_pin.sym} -40 500 2 0 {name=l98 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 620 0 0 {name=MNB4N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 590 2 0 {name=l99 lab=bbn}
C {lab_pin.sym} -220 620 0 0 {name=l100 lab=PH}
C {lab_pin.sym} -180 650 2 0 {name=l101 lab=gn}
C {lab_pin.sym} -180 620 2 0 {name=l102 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -60 620 0 0 {name=MPB4N L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 650 2 0 {name=l103 lab=bbn}
C {lab_pin.sym} -80 620 0 0 {name=l104 lab=PHB}
C {lab_pin.sym} -40 590 2 0 {name=l105 lab=gn}
C {lab_pin.sym} -40 620 2 0 {name=l106 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -320 0 0 {name=MOPP L=1 W=40 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -290 2 0 {name=l107 lab=OUTP}
C {lab_pin.sym} 580 -320 0 0 {name=l108 lab=gp}
C {lab_pin.sym} 620 -350 2 0 {name=l109 lab=VDD}
C {lab_pin.sym} 620 -320 2 0 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -180 0 0 {name=MOPN L=0.5 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -210 2 0 {name=l111 lab=OUTP}
C {lab_pin.sym} 580 -180 0 0 {name=l112 lab=xp}
C {lab_pin.sym} 620 -150 2 0 {name=l113 lab=VSS}
C {lab_pin.sym} 620 -180 2 0 {name=l114 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -320 0 0 {name=CBP model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 -350 0 0 {name=l115 lab=xp}
C {lab_pin.sym} 850 -290 0 0 {name=l116 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -20 0 0 {name=CMP model=cap_mim_m3_1 W=21.4 L=21.4 MF=2 spiceprefix=X}
C {lab_pin.sym} 500 -50 0 0 {name=l117 lab=sp}
C {lab_pin.sym} 500 10 0 0 {name=l118 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 120 0 0 {name=CBRP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 90 0 0 {name=l123 lab=bap}
C {lab_pin.sym} 1050 150 0 0 {name=l124 lab=bbp}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MNB1P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 2 0 {name=l125 lab=bap}
C {lab_pin.sym} 580 260 0 0 {name=l126 lab=PI}
C {lab_pin.sym} 620 290 2 0 {name=l127 lab=vx}
C {lab_pin.sym} 620 260 2 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 260 0 0 {name=MPB1P L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 290 2 0 {name=l129 lab=bap}
C {lab_pin.sym} 720 260 0 0 {name=l130 lab=PIB}
C {lab_pin.sym} 760 230 2 0 {name=l131 lab=vx}
C {lab_pin.sym} 760 260 2 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 380 0 0 {name=MNB2P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 350 2 0 {name=l133 lab=bbp}
C {lab_pin.sym} 580 380 0 0 {name=l134 lab=PI}
C {lab_pin.sym} 620 410 2 0 {name=l135 lab=gr}
C {lab_pin.sym} 620 380 2 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 380 0 0 {name=MPB2P L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 410 2 0 {name=l137 lab=bbp}
C {lab_pin.sym} 720 380 0 0 {name=l138 lab=PIB}
C {lab_pin.sym} 760 350 2 0 {name=l139 lab=gr}
C {lab_pin.sym} 760 380 2 0 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MNB3P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 2 0 {name=l141 lab=bap}
C {lab_pin.sym} 580 500 0 0 {name=l142 lab=PH}
C {lab_pin.sym} 620 530 2 0 {name=l143 lab=xp}
C {lab_pin.sym} 620 500 2 0 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 500 0 0 {name=MPB3P L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 530 2 0 {name=l145 lab=bap}
C {lab_pin.sym} 720 500 0 0 {name=l146 lab=PHB}
C {lab_pin.sym} 760 470 2 0 {name=l147 lab=xp}
C {lab_pin.sym} 760 500 2 0 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 620 0 0 {name=MNB4P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 590 2 0 {name=l149 lab=bbp}
C {lab_pin.sym} 580 620 0 0 {name=l150 lab=PH}
C {lab_pin.sym} 620 650 2 0 {name=l151 lab=gp}
C {lab_pin.sym} 620 620 2 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 620 0 0 {name=MPB4P L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 650 2 0 {name=l153 lab=bbp}
C {lab_pin.sym} 720 620 0 0 {name=l154 lab=PHB}
C {lab_pin.sym} 760 590 2 0 {name=l155 lab=gp}
C {lab_pin.sym} 760 620 2 0 {name=l156 lab=VDD}
T {Switched-capacitor CMFB} -200 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 900 0 0 {name=CSN model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 870 0 0 {name=l157 lab=OUTN}
C {lab_pin.sym} -200 930 0 0 {name=l158 lab=vcmfb}
T {0.25 pF sense} -160 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 50 900 0 0 {name=CRN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 50 870 0 0 {name=l159 lab=can}
C {lab_pin.sym} 50 930 0 0 {name=l160 lab=cbn}
T {0.1 pF, corrects a third of the error per cycle} 90 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1040 0 0 {name=MNC1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1010 2 0 {name=l161 lab=can}
C {lab_pin.sym} -220 1040 0 0 {name=l162 lab=PI}
C {lab_pin.sym} -180 1070 2 0 {name=l163 lab=VCM}
C {lab_pin.sym} -180 1040 2 0 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -60 1040 0 0 {name=MPC1N L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 1070 2 0 {name=l165 lab=can}
C {lab_pin.sym} -80 1040 0 0 {name=l166 lab=PIB}
C {lab_pin.sym} -40 1010 2 0 {name=l167 lab=VCM}
C {lab_pin.sym} -40 1040 2 0 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 1160 0 0 {name=MNC2N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1130 2 0 {name=l169 lab=cbn}
C {lab_pin.sym} -220 1160 0 0 {name=l170 lab=PI}
C {lab_pin.sym} -180 1190 2 0 {name=l171 lab=vref}
C {lab_pin.sym} -180 1160 2 0 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -60 1160 0 0 {name=MPC2N L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 1190 2 0 {name=l173 lab=cbn}
C {lab_pin.sym} -80 1160 0 0 {name=l174 lab=PIB}
C {lab_pin.sym} -40 1130 2 0 {name=l175 lab=vref}
C {lab_pin.sym} -40 1160 2 0 {name=l176 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 1280 0 0 {name=MNC3N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1250 2 0 {name=l177 lab=can}
C {lab_pin.sym} -220 1280 0 0 {name=l178 lab=PH}
C {lab_pin.sym} -180 1310 2 0 {name=l179 lab=OUTN}
C {lab_pin.sym} -180 1280 2 0 {name=l180 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -60 1280 0 0 {name=MPC3N L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 1310 2 0 {name=l181 lab=can}
C {lab_pin.sym} -80 1280 0 0 {name=l182 lab=PHB}
C {lab_pin.sym} -40 1250 2 0 {name=l183 lab=OUTN}
C {lab_pin.sym} -40 1280 2 0 {name=l184 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 1400 0 0 {name=MNC4N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1370 2 0 {name=l185 lab=cbn}
C {lab_pin.sym} -220 1400 0 0 {name=l186 lab=PH}
C {lab_pin.sym} -180 1430 2 0 {name=l187 lab=vcmfb}
C {lab_pin.sym} -180 1400 2 0 {name=l188 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -60 1400 0 0 {name=MPC4N L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 1430 2 0 {name=l189 lab=cbn}
C {lab_pin.sym} -80 1400 0 0 {name=l190 lab=PHB}
C {lab_pin.sym} -40 1370 2 0 {name=l191 lab=vcmfb}
C {lab_pin.sym} -40 1400 2 0 {name=l192 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 900 0 0 {name=CSP model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l193 lab=OUTP}
C {lab_pin.sym} 600 930 0 0 {name=l194 lab=vcmfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 900 0 0 {name=CRP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 870 0 0 {name=l195 lab=cap}
C {lab_pin.sym} 850 930 0 0 {name=l196 lab=cbp}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=MNC1P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1010 2 0 {name=l197 lab=cap}
C {lab_pin.sym} 580 1040 0 0 {name=l198 lab=PI}
C {lab_pin.sym} 620 1070 2 0 {name=l199 lab=VCM}
C {lab_pin.sym} 620 1040 2 0 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 1040 0 0 {name=MPC1P L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1070 2 0 {name=l201 lab=cap}
C {lab_pin.sym} 720 1040 0 0 {name=l202 lab=PIB}
C {lab_pin.sym} 760 1010 2 0 {name=l203 lab=VCM}
C {lab_pin.sym} 760 1040 2 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1160 0 0 {name=MNC2P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1130 2 0 {name=l205 lab=cbp}
C {lab_pin.sym} 580 1160 0 0 {name=l206 lab=PI}
C {lab_pin.sym} 620 1190 2 0 {name=l207 lab=vref}
C {lab_pin.sym} 620 1160 2 0 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 1160 0 0 {name=MPC2P L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1190 2 0 {name=l209 lab=cbp}
C {lab_pin.sym} 720 1160 0 0 {name=l210 lab=PIB}
C {lab_pin.sym} 760 1130 2 0 {name=l211 lab=vref}
C {lab_pin.sym} 760 1160 2 0 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1280 0 0 {name=MNC3P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1250 2 0 {name=l213 lab=cap}
C {lab_pin.sym} 580 1280 0 0 {name=l214 lab=PH}
C {lab_pin.sym} 620 1310 2 0 {name=l215 lab=OUTP}
C {lab_pin.sym} 620 1280 2 0 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 1280 0 0 {name=MPC3P L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1310 2 0 {name=l217 lab=cap}
C {lab_pin.sym} 720 1280 0 0 {name=l218 lab=PHB}
C {lab_pin.sym} 760 1250 2 0 {name=l219 lab=OUTP}
C {lab_pin.sym} 760 1280 2 0 {name=l220 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MNC4P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 2 0 {name=l221 lab=cbp}
C {lab_pin.sym} 580 1400 0 0 {name=l222 lab=PH}
C {lab_pin.sym} 620 1430 2 0 {name=l223 lab=vcmfb}
C {lab_pin.sym} 620 1400 2 0 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 1400 0 0 {name=MPC4P L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1430 2 0 {name=l225 lab=cbp}
C {lab_pin.sym} 720 1400 0 0 {name=l226 lab=PHB}
C {lab_pin.sym} 760 1370 2 0 {name=l227 lab=vcmfb}
C {lab_pin.sym} 760 1400 2 0 {name=l228 lab=VDD}
T {Estimated wire loads} 1400 -800 0 0 0.3 0.3 {}
C {capa.sym} 1400 -650 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 -680 0 0 {name=l229 lab=xp}
C {lab_pin.sym} 1400 -620 0 0 {name=l230 lab=VSS}
C {capa.sym} 1520 -650 0 0 {name=CW2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1520 -680 0 0 {name=l231 lab=xn}
C {lab_pin.sym} 1520 -620 0 0 {name=l232 lab=VSS}
C {capa.sym} 1640 -650 0 0 {name=CW3 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1640 -680 0 0 {name=l233 lab=gp}
C {lab_pin.sym} 1640 -620 0 0 {name=l234 lab=VSS}
C {capa.sym} 1760 -650 0 0 {name=CW4 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 -680 0 0 {name=l235 lab=gn}
C {lab_pin.sym} 1760 -620 0 0 {name=l236 lab=VSS}
C {capa.sym} 1880 -650 0 0 {name=CW5 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 1880 -680 0 0 {name=l237 lab=sp}
C {lab_pin.sym} 1880 -620 0 0 {name=l238 lab=VSS}
C {capa.sym} 2000 -650 0 0 {name=CW6 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 -680 0 0 {name=l239 lab=sn}
C {lab_pin.sym} 2000 -620 0 0 {name=l240 lab=VSS}
C {capa.sym} 1400 -500 0 0 {name=CW7 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 -530 0 0 {name=l241 lab=vcmfb}
C {lab_pin.sym} 1400 -470 0 0 {name=l242 lab=VSS}
C {capa.sym} 1520 -500 0 0 {name=CW8 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 1520 -530 0 0 {name=l243 lab=vc}
C {lab_pin.sym} 1520 -470 0 0 {name=l244 lab=VSS}
C {capa.sym} 1640 -500 0 0 {name=CW9 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1640 -530 0 0 {name=l245 lab=vref}
C {lab_pin.sym} 1640 -470 0 0 {name=l246 lab=VSS}
C {capa.sym} 1760 -500 0 0 {name=CW10 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 -530 0 0 {name=l247 lab=tail}
C {lab_pin.sym} 1760 -470 0 0 {name=l248 lab=VSS}
C {capa.sym} 1880 -500 0 0 {name=CW11 m=1 value=40f footprint=1206 device="wire load"}
C {lab_pin.sym} 1880 -530 0 0 {name=l249 lab=OUTP}
C {lab_pin.sym} 1880 -470 0 0 {name=l250 lab=VSS}
C {capa.sym} 2000 -500 0 0 {name=CW12 m=1 value=40f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 -530 0 0 {name=l251 lab=OUTN}
C {lab_pin.sym} 2000 -470 0 0 {name=l252 lab=VSS}
