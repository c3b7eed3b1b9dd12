v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA1, first integrator} -600 -1400 0 0 0.5 0.5 {}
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
C {ipin.sym} -600 -1100 0 0 {name=p11 lab=CH}
C {ipin.sym} -600 -1080 0 0 {name=p12 lab=CHB}
C {iopin.sym} -600 -1060 0 0 {name=p13 lab=VDD}
C {iopin.sym} -600 -1040 0 0 {name=p14 lab=VSS}
T {Bias from the 4 uA sink on IBIAS, 1 uA branches} -200 -1360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1300 0 0 {name=MPB L=2 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -1330 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -1300 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -1270 2 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 -1300 2 0 {name=l4 lab=VDD}
T {4 uA diode, L = 2 so the copies hold their ratio over VDD} 60 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -1300 0 0 {name=MPX L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -1330 2 0 {name=l5 lab=VDD}
C {lab_pin.sym} 680 -1300 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 720 -1270 2 0 {name=l7 lab=vx}
C {lab_pin.sym} 720 -1300 2 0 {name=l8 lab=VDD}
T {1 uA into the output NMOS replica} 760 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1300 0 0 {name=MPL L=2 W=7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -1330 2 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1380 -1300 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 1420 -1270 2 0 {name=l11 lab=vbn}
C {lab_pin.sym} 1420 -1300 2 0 {name=l12 lab=VDD}
T {1.5 uA, shared by the load replica and the slow CMFB path} 1460 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -1300 0 0 {name=MPK L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -1330 2 0 {name=l13 lab=VDD}
C {lab_pin.sym} 2080 -1300 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 2120 -1270 2 0 {name=l15 lab=vcas}
C {lab_pin.sym} 2120 -1300 2 0 {name=l16 lab=VDD}
T {1 uA into the cascode diode} 2160 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -1160 0 0 {name=MNX L=0.35 W=2.03 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -1190 2 0 {name=l17 lab=vx}
C {lab_pin.sym} -20 -1160 0 0 {name=l18 lab=vx}
C {lab_pin.sym} 20 -1130 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -1160 2 0 {name=l20 lab=VSS}
T {output NMOS replica at 1 uA} 60 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -1160 0 0 {name=MNL L=6 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -1190 2 0 {name=l21 lab=lr}
C {lab_pin.sym} 680 -1160 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 720 -1130 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 720 -1160 2 0 {name=l24 lab=VSS}
T {load replica at 1 uA, overdrive near 0.35 V} 760 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1160 0 0 {name=MNLC L=0.5 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -1190 2 0 {name=l25 lab=vbn}
C {lab_pin.sym} 1380 -1160 0 0 {name=l26 lab=vcas}
C {lab_pin.sym} 1420 -1130 2 0 {name=l27 lab=lr}
C {lab_pin.sym} 1420 -1160 2 0 {name=l28 lab=VSS}
T {cascode replica, so the replica sits at the fold voltage} 1460 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -1160 0 0 {name=MNS L=1 W=7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -1190 2 0 {name=l29 lab=vbn}
C {lab_pin.sym} 2080 -1160 0 0 {name=l30 lab=vcmfb}
C {lab_pin.sym} 2120 -1130 2 0 {name=l31 lab=nsl}
C {lab_pin.sym} 2120 -1160 2 0 {name=l32 lab=VSS}
T {slow CMFB path, steals 0.5 uA from the load replica, wider for the 16 mV across MNSL} 2160 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -1160 0 0 {name=MNSL L=1 W=9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -1190 2 0 {name=l400 lab=nsl}
C {lab_pin.sym} 2780 -1160 0 0 {name=l401 lab=vref}
C {lab_pin.sym} 2820 -1130 2 0 {name=l402 lab=VSS}
C {lab_pin.sym} 2820 -1160 2 0 {name=l403 lab=VSS}
T {copy of MNR: limits MNS to 1.1 uA, so an overshoot cannot empty vbn and latch the stage at start-up} 2860 -1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1020 0 0 {name=MNDC L=20 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1050 2 0 {name=l33 lab=VSS}
C {lab_pin.sym} -20 -1020 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 20 -990 2 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 -1020 2 0 {name=l36 lab=VSS}
T {6.8 pF MOS decoupling puts the slow CMFB path near 0.1 MHz, far enough below the fast one for 60 deg at ss_hot} 60 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -1020 0 0 {name=MNK L=18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -1050 2 0 {name=l37 lab=vcas}
C {lab_pin.sym} 680 -1020 0 0 {name=l38 lab=vcas}
C {lab_pin.sym} 720 -990 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 720 -1020 2 0 {name=l40 lab=VSS}
T {long diode puts the fold nodes near 0.5 V} 760 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -1020 0 0 {name=MNG L=1 W=9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -1050 2 0 {name=l41 lab=gr}
C {lab_pin.sym} 1380 -1020 0 0 {name=l42 lab=vref}
C {lab_pin.sym} 1420 -990 2 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1420 -1020 2 0 {name=l44 lab=VSS}
T {copy of MNR, 1.4 uA at its larger drain voltage} 1460 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -1020 0 0 {name=MPGR L=0.35 W=2.52 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -1050 2 0 {name=l45 lab=VDD}
C {lab_pin.sym} 2080 -1020 0 0 {name=l46 lab=gr}
C {lab_pin.sym} 2120 -990 2 0 {name=l47 lab=gr}
C {lab_pin.sym} 2120 -1020 2 0 {name=l48 lab=VDD}
T {output PMOS replica at 1.4 uA, sets the idle} 2160 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -880 0 0 {name=MPR L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -910 2 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 -880 0 0 {name=l50 lab=IBIAS}
C {lab_pin.sym} 20 -850 2 0 {name=l51 lab=vref}
C {lab_pin.sym} 20 -880 2 0 {name=l52 lab=VDD}
T {1 uA into the CMFB reference} 60 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -880 0 0 {name=MNR L=1 W=9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -910 2 0 {name=l53 lab=vref}
C {lab_pin.sym} 680 -880 0 0 {name=l54 lab=vref}
C {lab_pin.sym} 720 -850 2 0 {name=l55 lab=VSS}
C {lab_pin.sym} 720 -880 2 0 {name=l56 lab=VSS}
T {CMFB reference, MNE at 1/2.3 in weak inversion} 760 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -880 0 0 {name=MNQ L=1 W=9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -910 2 0 {name=l57 lab=vtop}
C {lab_pin.sym} 1380 -880 0 0 {name=l58 lab=vref}
C {lab_pin.sym} 1420 -850 2 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1420 -880 2 0 {name=l60 lab=VSS}
T {1 uA from the CMFB reference} 1460 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -880 0 0 {name=MPQ L=4 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -910 2 0 {name=l61 lab=VDD}
C {lab_pin.sym} 2080 -880 0 0 {name=l62 lab=vtop}
C {lab_pin.sym} 2120 -850 2 0 {name=l63 lab=vtop}
C {lab_pin.sym} 2120 -880 2 0 {name=l64 lab=VDD}
T {top source replica at 1 uA} 2160 -890 0 0 0.2 0.2 {}
T {Input chopper, CH high passes INP to MIP} -200 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -580 0 0 {name=MNCIP L=0.15 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -610 2 0 {name=l65 lab=INP}
C {lab_pin.sym} -20 -580 0 0 {name=l66 lab=CH}
C {lab_pin.sym} 20 -550 2 0 {name=l67 lab=gip}
C {lab_pin.sym} 20 -580 2 0 {name=l68 lab=VSS}
T {swaps the pair gates once a period, wide for low noise} 60 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -580 0 0 {name=MPCIP L=0.15 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -610 2 0 {name=l69 lab=gip}
C {lab_pin.sym} 680 -580 0 0 {name=l70 lab=CHB}
C {lab_pin.sym} 720 -550 2 0 {name=l71 lab=INP}
C {lab_pin.sym} 720 -580 2 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -580 0 0 {name=MNCIN L=0.15 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -610 2 0 {name=l73 lab=INN}
C {lab_pin.sym} 1380 -580 0 0 {name=l74 lab=CH}
C {lab_pin.sym} 1420 -550 2 0 {name=l75 lab=gin}
C {lab_pin.sym} 1420 -580 2 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -580 0 0 {name=MPCIN L=0.15 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -610 2 0 {name=l77 lab=gin}
C {lab_pin.sym} 2080 -580 0 0 {name=l78 lab=CHB}
C {lab_pin.sym} 2120 -550 2 0 {name=l79 lab=INN}
C {lab_pin.sym} 2120 -580 2 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=MNCXP L=0.15 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 2 0 {name=l81 lab=INP}
C {lab_pin.sym} -20 -440 0 0 {name=l82 lab=CHB}
C {lab_pin.sym} 20 -410 2 0 {name=l83 lab=gin}
C {lab_pin.sym} 20 -440 2 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -440 0 0 {name=MPCXP L=0.15 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -470 2 0 {name=l85 lab=gin}
C {lab_pin.sym} 680 -440 0 0 {name=l86 lab=CH}
C {lab_pin.sym} 720 -410 2 0 {name=l87 lab=INP}
C {lab_pin.sym} 720 -440 2 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -440 0 0 {name=MNCXN L=0.15 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -470 2 0 {name=l89 lab=INN}
C {lab_pin.sym} 1380 -440 0 0 {name=l90 lab=CHB}
C {lab_pin.sym} 1420 -410 2 0 {name=l91 lab=gip}
C {lab_pin.sym} 1420 -440 2 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -440 0 0 {name=MPCXN L=0.15 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -470 2 0 {name=l93 lab=gip}
C {lab_pin.sym} 2080 -440 0 0 {name=l94 lab=CH}
C {lab_pin.sym} 2120 -410 2 0 {name=l95 lab=INN}
C {lab_pin.sym} 2120 -440 2 0 {name=l96 lab=VDD}
T {Folded first stage} -200 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -140 0 0 {name=MPT L=2 W=168 nf=21 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -170 2 0 {name=l97 lab=VDD}
C {lab_pin.sym} -20 -140 0 0 {name=l98 lab=IBIAS}
C {lab_pin.sym} 20 -110 2 0 {name=l99 lab=tail}
C {lab_pin.sym} 20 -140 2 0 {name=l100 lab=VDD}
T {fixed tail 35 uA, the pair gm sets the settling} 60 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -140 0 0 {name=MPTC L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -170 2 0 {name=l101 lab=tl}
C {lab_pin.sym} 680 -140 0 0 {name=l102 lab=vc}
C {lab_pin.sym} 720 -110 2 0 {name=l103 lab=tail}
C {lab_pin.sym} 720 -140 2 0 {name=l104 lab=VDD}
T {CMFB part of the tail, 12 uA at balance, short for a fast gate} 760 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -140 0 0 {name=MPTL L=2 W=136 nf=17 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -170 2 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1380 -140 0 0 {name=l106 lab=IBIAS}
C {lab_pin.sym} 1420 -110 2 0 {name=l107 lab=tl}
C {lab_pin.sym} 1420 -140 2 0 {name=l108 lab=VDD}
T {limits the CMFB part to 29 uA, so a common-mode kick cannot flood the tail} 1460 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -140 0 0 {name=MIN L=0.5 W=320 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -170 2 0 {name=l109 lab=tail}
C {lab_pin.sym} 2080 -140 0 0 {name=l110 lab=gin}
C {lab_pin.sym} 2120 -110 2 0 {name=l111 lab=fn}
C {lab_pin.sym} 2120 -140 2 0 {name=l112 lab=VDD}
T {20 uA in weak inversion, 10 um fingers} 2160 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MIP L=0.5 W=320 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l113 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l114 lab=gip}
C {lab_pin.sym} 20 30 2 0 {name=l115 lab=fp}
C {lab_pin.sym} 20 0 2 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MLN L=6 W=15.8 nf=29 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 2 0 {name=l117 lab=fn}
C {lab_pin.sym} 680 0 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 720 30 2 0 {name=l119 lab=VSS}
C {lab_pin.sym} 720 0 2 0 {name=l120 lab=VSS}
T {load 36 uA, long and at 0.33 V saturation voltage for low noise} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MLP L=6 W=15.8 nf=29 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 2 0 {name=l121 lab=fp}
C {lab_pin.sym} 1380 0 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 1420 30 2 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1420 0 2 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MSFN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 2 0 {name=l125 lab=fn}
C {lab_pin.sym} 2080 0 0 0 {name=l126 lab=CH}
C {lab_pin.sym} 2120 30 2 0 {name=l127 lab=sn}
C {lab_pin.sym} 2120 0 2 0 {name=l128 lab=VSS}
T {output chopper between the fold nodes and the cascode sources} 2160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MSFP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 2 0 {name=l129 lab=fp}
C {lab_pin.sym} -20 140 0 0 {name=l130 lab=CH}
C {lab_pin.sym} 20 170 2 0 {name=l131 lab=sp}
C {lab_pin.sym} 20 140 2 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 140 0 0 {name=MSXN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 110 2 0 {name=l133 lab=fn}
C {lab_pin.sym} 680 140 0 0 {name=l134 lab=CHB}
C {lab_pin.sym} 720 170 2 0 {name=l135 lab=sp}
C {lab_pin.sym} 720 140 2 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 140 0 0 {name=MSXP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 110 2 0 {name=l137 lab=fp}
C {lab_pin.sym} 1380 140 0 0 {name=l138 lab=CHB}
C {lab_pin.sym} 1420 170 2 0 {name=l139 lab=sn}
C {lab_pin.sym} 1420 140 2 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 140 0 0 {name=MCN L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 110 2 0 {name=l141 lab=xn}
C {lab_pin.sym} 2080 140 0 0 {name=l142 lab=vcas}
C {lab_pin.sym} 2120 170 2 0 {name=l143 lab=sn}
C {lab_pin.sym} 2120 140 2 0 {name=l144 lab=VSS}
T {cascode at 12 uA, its source takes Cm} 2160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MCP L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 2 0 {name=l145 lab=xp}
C {lab_pin.sym} -20 280 0 0 {name=l146 lab=vcas}
C {lab_pin.sym} 20 310 2 0 {name=l147 lab=sp}
C {lab_pin.sym} 20 280 2 0 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 280 0 0 {name=MTN L=4 W=12.9 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 250 2 0 {name=l149 lab=VDD}
C {lab_pin.sym} 680 280 0 0 {name=l150 lab=vtop}
C {lab_pin.sym} 720 310 2 0 {name=l151 lab=xn}
C {lab_pin.sym} 720 280 2 0 {name=l152 lab=VDD}
T {long top source 12 uA, so the cascode gm damps the pole pair near 50 MHz and lifts xn faster} 760 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 280 0 0 {name=MTP L=4 W=12.9 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 250 2 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1380 280 0 0 {name=l154 lab=vtop}
C {lab_pin.sym} 1420 310 2 0 {name=l155 lab=xp}
C {lab_pin.sym} 1420 280 2 0 {name=l156 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 280 0 0 {name=CMN model=cap_mim_m3_1 W=29.5 L=29.5 MF=3 spiceprefix=X}
C {lab_pin.sym} 2100 250 0 0 {name=l157 lab=sn}
C {lab_pin.sym} 2100 310 0 0 {name=l158 lab=OUTN}
T {5.2 pF: 3.5 pF left the drawn cell 46 deg at ss_hot, its wiring loads xn and the output gates} 2160 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 420 0 0 {name=CMP model=cap_mim_m3_1 W=29.5 L=29.5 MF=3 spiceprefix=X}
C {lab_pin.sym} 0 390 0 0 {name=l159 lab=sp}
C {lab_pin.sym} 0 450 0 0 {name=l160 lab=OUTP}
T {Common-mode amplifier} -200 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=MNE L=1 W=21 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 690 2 0 {name=l161 lab=vc}
C {lab_pin.sym} -20 720 0 0 {name=l162 lab=vcmfb}
C {lab_pin.sym} 20 750 2 0 {name=l163 lab=VSS}
C {lab_pin.sym} 20 720 2 0 {name=l164 lab=VSS}
T {3 uA in weak inversion, one inversion for the loop} 60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 720 0 0 {name=MPC L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 690 2 0 {name=l165 lab=VDD}
C {lab_pin.sym} 680 720 0 0 {name=l166 lab=vc}
C {lab_pin.sym} 720 750 2 0 {name=l167 lab=vc}
C {lab_pin.sym} 720 720 2 0 {name=l168 lab=VDD}
T {diode, short for a pole far above the crossover} 760 710 0 0 0.2 0.2 {}
T {Class-AB output stage} -200 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1020 0 0 {name=MONP L=0.35 W=9.6 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 990 2 0 {name=l169 lab=VDD}
C {lab_pin.sym} -20 1020 0 0 {name=l170 lab=gpn}
C {lab_pin.sym} 20 1050 2 0 {name=l171 lab=OUTN}
C {lab_pin.sym} 20 1020 2 0 {name=l172 lab=VDD}
T {PMOS output, 6 uA idle, L = 0.35 for a small gate on xn, which moves the pole pair up} 60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1020 0 0 {name=MONN L=0.35 W=6.3 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 990 2 0 {name=l173 lab=OUTN}
C {lab_pin.sym} 680 1020 0 0 {name=l174 lab=gnn}
C {lab_pin.sym} 720 1050 2 0 {name=l175 lab=VSS}
C {lab_pin.sym} 720 1020 2 0 {name=l176 lab=VSS}
T {NMOS output} 760 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1020 0 0 {name=MOPP L=0.35 W=9.6 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 990 2 0 {name=l177 lab=VDD}
C {lab_pin.sym} 1380 1020 0 0 {name=l178 lab=gpp}
C {lab_pin.sym} 1420 1050 2 0 {name=l179 lab=OUTP}
C {lab_pin.sym} 1420 1020 2 0 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1020 0 0 {name=MOPN L=0.35 W=6.3 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 990 2 0 {name=l181 lab=OUTP}
C {lab_pin.sym} 2080 1020 0 0 {name=l182 lab=gnp}
C {lab_pin.sym} 2120 1050 2 0 {name=l183 lab=VSS}
C {lab_pin.sym} 2120 1020 2 0 {name=l184 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1160 0 0 {name=CBPN model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1130 0 0 {name=l185 lab=xn}
C {lab_pin.sym} 0 1190 0 0 {name=l186 lab=gpn}
T {0.5 pF level shifts, 10 x the gate} 60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1160 0 0 {name=CBNN model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 1130 0 0 {name=l187 lab=xn}
C {lab_pin.sym} 700 1190 0 0 {name=l188 lab=gnn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1160 0 0 {name=CBPP model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1130 0 0 {name=l189 lab=xp}
C {lab_pin.sym} 1400 1190 0 0 {name=l190 lab=gpp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1160 0 0 {name=CBNP model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1130 0 0 {name=l191 lab=xp}
C {lab_pin.sym} 2100 1190 0 0 {name=l192 lab=gnp}
T {Level-shift refresh, charged in PI, joined in PH} -200 1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1460 0 0 {name=CRPN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1430 0 0 {name=l193 lab=tpn}
C {lab_pin.sym} 0 1490 0 0 {name=l194 lab=bpn}
T {holds gr - VCM} 60 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1460 0 0 {name=MNR1PN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1430 2 0 {name=l195 lab=tpn}
C {lab_pin.sym} 680 1460 0 0 {name=l196 lab=PI}
C {lab_pin.sym} 720 1490 2 0 {name=l197 lab=VCM}
C {lab_pin.sym} 720 1460 2 0 {name=l198 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1460 0 0 {name=MPR1PN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1430 2 0 {name=l199 lab=VCM}
C {lab_pin.sym} 1380 1460 0 0 {name=l200 lab=PIB}
C {lab_pin.sym} 1420 1490 2 0 {name=l201 lab=tpn}
C {lab_pin.sym} 1420 1460 2 0 {name=l202 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1460 0 0 {name=MPR2PN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1430 2 0 {name=l203 lab=gr}
C {lab_pin.sym} 2080 1460 0 0 {name=l204 lab=PIB}
C {lab_pin.sym} 2120 1490 2 0 {name=l205 lab=bpn}
C {lab_pin.sym} 2120 1460 2 0 {name=l206 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNR3PN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 2 0 {name=l207 lab=tpn}
C {lab_pin.sym} -20 1600 0 0 {name=l208 lab=PH}
C {lab_pin.sym} 20 1630 2 0 {name=l209 lab=xn}
C {lab_pin.sym} 20 1600 2 0 {name=l210 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 1600 0 0 {name=MPR3PN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1570 2 0 {name=l211 lab=xn}
C {lab_pin.sym} 680 1600 0 0 {name=l212 lab=PHB}
C {lab_pin.sym} 720 1630 2 0 {name=l213 lab=tpn}
C {lab_pin.sym} 720 1600 2 0 {name=l214 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1600 0 0 {name=MPR4PN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1570 2 0 {name=l215 lab=gpn}
C {lab_pin.sym} 1380 1600 0 0 {name=l216 lab=PHB}
C {lab_pin.sym} 1420 1630 2 0 {name=l217 lab=bpn}
C {lab_pin.sym} 1420 1600 2 0 {name=l218 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1600 0 0 {name=CRNN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 0 {name=l219 lab=tnn}
C {lab_pin.sym} 2100 1630 0 0 {name=l220 lab=bnn}
T {holds vx - VCM} 2160 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1740 0 0 {name=MNR1NN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1710 2 0 {name=l221 lab=tnn}
C {lab_pin.sym} -20 1740 0 0 {name=l222 lab=PI}
C {lab_pin.sym} 20 1770 2 0 {name=l223 lab=VCM}
C {lab_pin.sym} 20 1740 2 0 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 1740 0 0 {name=MPR1NN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1710 2 0 {name=l225 lab=VCM}
C {lab_pin.sym} 680 1740 0 0 {name=l226 lab=PIB}
C {lab_pin.sym} 720 1770 2 0 {name=l227 lab=tnn}
C {lab_pin.sym} 720 1740 2 0 {name=l228 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1740 0 0 {name=MNR2NN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1710 2 0 {name=l229 lab=bnn}
C {lab_pin.sym} 1380 1740 0 0 {name=l230 lab=PI}
C {lab_pin.sym} 1420 1770 2 0 {name=l231 lab=vx}
C {lab_pin.sym} 1420 1740 2 0 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1740 0 0 {name=MNR3NN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1710 2 0 {name=l233 lab=tnn}
C {lab_pin.sym} 2080 1740 0 0 {name=l234 lab=PH}
C {lab_pin.sym} 2120 1770 2 0 {name=l235 lab=xn}
C {lab_pin.sym} 2120 1740 2 0 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1880 0 0 {name=MPR3NN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1850 2 0 {name=l237 lab=xn}
C {lab_pin.sym} -20 1880 0 0 {name=l238 lab=PHB}
C {lab_pin.sym} 20 1910 2 0 {name=l239 lab=tnn}
C {lab_pin.sym} 20 1880 2 0 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 1880 0 0 {name=MNR4NN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1850 2 0 {name=l241 lab=bnn}
C {lab_pin.sym} 680 1880 0 0 {name=l242 lab=PH}
C {lab_pin.sym} 720 1910 2 0 {name=l243 lab=gnn}
C {lab_pin.sym} 720 1880 2 0 {name=l244 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1880 0 0 {name=CRPP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1850 0 0 {name=l245 lab=tpp}
C {lab_pin.sym} 1400 1910 0 0 {name=l246 lab=bpp}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1880 0 0 {name=MNR1PP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1850 2 0 {name=l247 lab=tpp}
C {lab_pin.sym} 2080 1880 0 0 {name=l248 lab=PI}
C {lab_pin.sym} 2120 1910 2 0 {name=l249 lab=VCM}
C {lab_pin.sym} 2120 1880 2 0 {name=l250 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2020 0 0 {name=MPR1PP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1990 2 0 {name=l251 lab=VCM}
C {lab_pin.sym} -20 2020 0 0 {name=l252 lab=PIB}
C {lab_pin.sym} 20 2050 2 0 {name=l253 lab=tpp}
C {lab_pin.sym} 20 2020 2 0 {name=l254 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 2020 0 0 {name=MPR2PP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1990 2 0 {name=l255 lab=gr}
C {lab_pin.sym} 680 2020 0 0 {name=l256 lab=PIB}
C {lab_pin.sym} 720 2050 2 0 {name=l257 lab=bpp}
C {lab_pin.sym} 720 2020 2 0 {name=l258 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2020 0 0 {name=MNR3PP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1990 2 0 {name=l259 lab=tpp}
C {lab_pin.sym} 1380 2020 0 0 {name=l260 lab=PH}
C {lab_pin.sym} 1420 2050 2 0 {name=l261 lab=xp}
C {lab_pin.sym} 1420 2020 2 0 {name=l262 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2020 0 0 {name=MPR3PP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1990 2 0 {name=l263 lab=xp}
C {lab_pin.sym} 2080 2020 0 0 {name=l264 lab=PHB}
C {lab_pin.sym} 2120 2050 2 0 {name=l265 lab=tpp}
C {lab_pin.sym} 2120 2020 2 0 {name=l266 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=MPR4PP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 2 0 {name=l267 lab=gpp}
C {lab_pin.sym} -20 2160 0 0 {name=l268 lab=PHB}
C {lab_pin.sym} 20 2190 2 0 {name=l269 lab=bpp}
C {lab_pin.sym} 20 2160 2 0 {name=l270 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2160 0 0 {name=CRNP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 2130 0 0 {name=l271 lab=tnp}
C {lab_pin.sym} 700 2190 0 0 {name=l272 lab=bnp}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2160 0 0 {name=MNR1NP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2130 2 0 {name=l273 lab=tnp}
C {lab_pin.sym} 1380 2160 0 0 {name=l274 lab=PI}
C {lab_pin.sym} 1420 2190 2 0 {name=l275 lab=VCM}
C {lab_pin.sym} 1420 2160 2 0 {name=l276 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2160 0 0 {name=MPR1NP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2130 2 0 {name=l277 lab=VCM}
C {lab_pin.sym} 2080 2160 0 0 {name=l278 lab=PIB}
C {lab_pin.sym} 2120 2190 2 0 {name=l279 lab=tnp}
C {lab_pin.sym} 2120 2160 2 0 {name=l280 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=MNR2NP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2270 2 0 {name=l281 lab=bnp}
C {lab_pin.sym} -20 2300 0 0 {name=l282 lab=PI}
C {lab_pin.sym} 20 2330 2 0 {name=l283 lab=vx}
C {lab_pin.sym} 20 2300 2 0 {name=l284 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 2300 0 0 {name=MNR3NP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2270 2 0 {name=l285 lab=tnp}
C {lab_pin.sym} 680 2300 0 0 {name=l286 lab=PH}
C {lab_pin.sym} 720 2330 2 0 {name=l287 lab=xp}
C {lab_pin.sym} 720 2300 2 0 {name=l288 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2300 0 0 {name=MPR3NP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2270 2 0 {name=l289 lab=xp}
C {lab_pin.sym} 1380 2300 0 0 {name=l290 lab=PHB}
C {lab_pin.sym} 1420 2330 2 0 {name=l291 lab=tnp}
C {lab_pin.sym} 1420 2300 2 0 {name=l292 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2300 0 0 {name=MNR4NP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2270 2 0 {name=l293 lab=bnp}
C {lab_pin.sym} 2080 2300 0 0 {name=l294 lab=PH}
C {lab_pin.sym} 2120 2330 2 0 {name=l295 lab=gnp}
C {lab_pin.sym} 2120 2300 2 0 {name=l296 lab=VSS}
T {Switched-capacitor CMFB, vcmfb settles at vref} -200 2540 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2600 0 0 {name=CSN model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l297 lab=OUTN}
C {lab_pin.sym} 0 2630 0 0 {name=l298 lab=vcmfb}
T {0.5 pF sense} 60 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2600 0 0 {name=CSP model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 2570 0 0 {name=l299 lab=OUTP}
C {lab_pin.sym} 700 2630 0 0 {name=l300 lab=vcmfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2600 0 0 {name=CRN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 2570 0 0 {name=l301 lab=can}
C {lab_pin.sym} 1400 2630 0 0 {name=l302 lab=cbn}
T {0.1 pF, holds vref - VCM} 1460 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2600 0 0 {name=MNC1N L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2570 2 0 {name=l303 lab=can}
C {lab_pin.sym} 2080 2600 0 0 {name=l304 lab=PI}
C {lab_pin.sym} 2120 2630 2 0 {name=l305 lab=VCM}
C {lab_pin.sym} 2120 2600 2 0 {name=l306 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2740 0 0 {name=MPC1N L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2710 2 0 {name=l307 lab=VCM}
C {lab_pin.sym} -20 2740 0 0 {name=l308 lab=PIB}
C {lab_pin.sym} 20 2770 2 0 {name=l309 lab=can}
C {lab_pin.sym} 20 2740 2 0 {name=l310 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 2740 0 0 {name=MNC2N L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2710 2 0 {name=l311 lab=cbn}
C {lab_pin.sym} 680 2740 0 0 {name=l312 lab=PI}
C {lab_pin.sym} 720 2770 2 0 {name=l313 lab=vref}
C {lab_pin.sym} 720 2740 2 0 {name=l314 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2740 0 0 {name=MNC3N L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2710 2 0 {name=l315 lab=can}
C {lab_pin.sym} 1380 2740 0 0 {name=l316 lab=PH}
C {lab_pin.sym} 1420 2770 2 0 {name=l317 lab=OUTN}
C {lab_pin.sym} 1420 2740 2 0 {name=l318 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2740 0 0 {name=MPC3N L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2710 2 0 {name=l319 lab=OUTN}
C {lab_pin.sym} 2080 2740 0 0 {name=l320 lab=PHB}
C {lab_pin.sym} 2120 2770 2 0 {name=l321 lab=can}
C {lab_pin.sym} 2120 2740 2 0 {name=l322 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=MNC4N L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2850 2 0 {name=l323 lab=cbn}
C {lab_pin.sym} -20 2880 0 0 {name=l324 lab=PH}
C {lab_pin.sym} 20 2910 2 0 {name=l325 lab=vcmfb}
C {lab_pin.sym} 20 2880 2 0 {name=l326 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2880 0 0 {name=CRP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 2850 0 0 {name=l327 lab=cap}
C {lab_pin.sym} 700 2910 0 0 {name=l328 lab=cbp}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2880 0 0 {name=MNC1P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2850 2 0 {name=l329 lab=cap}
C {lab_pin.sym} 1380 2880 0 0 {name=l330 lab=PI}
C {lab_pin.sym} 1420 2910 2 0 {name=l331 lab=VCM}
C {lab_pin.sym} 1420 2880 2 0 {name=l332 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2880 0 0 {name=MPC1P L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2850 2 0 {name=l333 lab=VCM}
C {lab_pin.sym} 2080 2880 0 0 {name=l334 lab=PIB}
C {lab_pin.sym} 2120 2910 2 0 {name=l335 lab=cap}
C {lab_pin.sym} 2120 2880 2 0 {name=l336 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 3020 0 0 {name=MNC2P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2990 2 0 {name=l337 lab=cbp}
C {lab_pin.sym} -20 3020 0 0 {name=l338 lab=PI}
C {lab_pin.sym} 20 3050 2 0 {name=l339 lab=vref}
C {lab_pin.sym} 20 3020 2 0 {name=l340 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 3020 0 0 {name=MNC3P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2990 2 0 {name=l341 lab=cap}
C {lab_pin.sym} 680 3020 0 0 {name=l342 lab=PH}
C {lab_pin.sym} 720 3050 2 0 {name=l343 lab=OUTP}
C {lab_pin.sym} 720 3020 2 0 {name=l344 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3020 0 0 {name=MPC3P L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2990 2 0 {name=l345 lab=OUTP}
C {lab_pin.sym} 1380 3020 0 0 {name=l346 lab=PHB}
C {lab_pin.sym} 1420 3050 2 0 {name=l347 lab=cap}
C {lab_pin.sym} 1420 3020 2 0 {name=l348 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3020 0 0 {name=MNC4P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2990 2 0 {name=l349 lab=cbp}
C {lab_pin.sym} 2080 3020 0 0 {name=l350 lab=PH}
C {lab_pin.sym} 2120 3050 2 0 {name=l351 lab=vcmfb}
C {lab_pin.sym} 2120 3020 2 0 {name=l352 lab=VSS}
