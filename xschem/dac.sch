v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge-domain DAC switches} -400 -800 0 0 0.5 0.5 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=BIT}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=VREFP}
C {iopin.sym} -400 -660 0 0 {name=p3 lab=VREFN}
C {iopin.sym} -400 -640 0 0 {name=p4 lab=VCMI}
C {iopin.sym} -400 -620 0 0 {name=p5 lab=VGP}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=VGN}
C {iopin.sym} -400 -580 0 0 {name=p7 lab=DP_A}
C {iopin.sym} -400 -560 0 0 {name=p8 lab=DP_B}
C {iopin.sym} -400 -540 0 0 {name=p9 lab=DN_A}
C {iopin.sym} -400 -520 0 0 {name=p10 lab=DN_B}
C {ipin.sym} -400 -500 0 0 {name=p11 lab=P1}
C {ipin.sym} -400 -480 0 0 {name=p12 lab=P1B}
C {ipin.sym} -400 -460 0 0 {name=p13 lab=P1D}
C {ipin.sym} -400 -440 0 0 {name=p14 lab=P1DB}
C {ipin.sym} -400 -420 0 0 {name=p15 lab=P2}
C {ipin.sym} -400 -400 0 0 {name=p16 lab=P2B}
C {ipin.sym} -400 -380 0 0 {name=p17 lab=P2D}
C {ipin.sym} -400 -360 0 0 {name=p18 lab=P2DB}
C {iopin.sym} -400 -340 0 0 {name=p19 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p20 lab=VSS}
T {BIT buffer, one gate load on the modulator output} -20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNI1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=bitb}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=BIT}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {bitb drives side n} 230 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPI1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=bitb}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=BIT}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNI2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=bitd}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=bitb}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {bitd drives side p} 630 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPI2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l14 lab=bitd}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=bitb}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=VDD}
T {Reference gating, active only while p1d is high, so BIT settles in the dead time} 980 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNAGPP L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=gpp}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=GPP_x}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=P1D}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {side p to VREFP on a one} 1230 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNBGPP L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l21 lab=GPP_x}
C {lab_pin.sym} 1420 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l23 lab=bitd}
C {lab_pin.sym} 1420 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPAGPP L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 20 190 0 0 {name=l26 lab=gpp}
C {lab_pin.sym} -20 160 0 0 {name=l27 lab=P1D}
C {lab_pin.sym} 20 160 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=MPBGPP L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 220 190 0 0 {name=l30 lab=gpp}
C {lab_pin.sym} 180 160 0 0 {name=l31 lab=bitd}
C {lab_pin.sym} 220 160 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=MPAGNP L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 420 190 0 0 {name=l34 lab=GNP_x}
C {lab_pin.sym} 380 160 0 0 {name=l35 lab=P1DB}
C {lab_pin.sym} 420 160 0 0 {name=l36 lab=VDD}
T {side p to VREFN on a zero} 430 115 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=MPBGNP L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l37 lab=GNP_x}
C {lab_pin.sym} 620 190 0 0 {name=l38 lab=gnp}
C {lab_pin.sym} 580 160 0 0 {name=l39 lab=bitd}
C {lab_pin.sym} 620 160 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MNAGNP L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l41 lab=gnp}
C {lab_pin.sym} 820 190 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 780 160 0 0 {name=l43 lab=P1DB}
C {lab_pin.sym} 820 160 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MNBGNP L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l45 lab=gnp}
C {lab_pin.sym} 1020 190 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 980 160 0 0 {name=l47 lab=bitd}
C {lab_pin.sym} 1020 160 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MNAGPN L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l49 lab=gpn}
C {lab_pin.sym} 1220 190 0 0 {name=l50 lab=GPN_x}
C {lab_pin.sym} 1180 160 0 0 {name=l51 lab=P1D}
C {lab_pin.sym} 1220 160 0 0 {name=l52 lab=VSS}
T {side n to VREFP on a zero} 1230 115 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MNBGPN L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l53 lab=GPN_x}
C {lab_pin.sym} 1420 190 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1380 160 0 0 {name=l55 lab=bitb}
C {lab_pin.sym} 1420 160 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPAGPN L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 20 350 0 0 {name=l58 lab=gpn}
C {lab_pin.sym} -20 320 0 0 {name=l59 lab=P1D}
C {lab_pin.sym} 20 320 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=MPBGPN L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 220 350 0 0 {name=l62 lab=gpn}
C {lab_pin.sym} 180 320 0 0 {name=l63 lab=bitb}
C {lab_pin.sym} 220 320 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=MPAGNN L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 420 350 0 0 {name=l66 lab=GNN_x}
C {lab_pin.sym} 380 320 0 0 {name=l67 lab=P1DB}
C {lab_pin.sym} 420 320 0 0 {name=l68 lab=VDD}
T {side n to VREFN on a one} 430 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=MPBGNN L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l69 lab=GNN_x}
C {lab_pin.sym} 620 350 0 0 {name=l70 lab=gnn}
C {lab_pin.sym} 580 320 0 0 {name=l71 lab=bitb}
C {lab_pin.sym} 620 320 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MNAGNN L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l73 lab=gnn}
C {lab_pin.sym} 820 350 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 780 320 0 0 {name=l75 lab=P1DB}
C {lab_pin.sym} 820 320 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=MNBGNN L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l77 lab=gnn}
C {lab_pin.sym} 1020 350 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 980 320 0 0 {name=l79 lab=bitb}
C {lab_pin.sym} 1020 320 0 0 {name=l80 lab=VSS}
T {Reference switches on the bottom plates, Ron below 1 kOhm so Cd settles to 0.01% in p1} 1180 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 320 0 0 {name=MRPP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l81 lab=VREFP}
C {lab_pin.sym} 1420 350 0 0 {name=l82 lab=DP_A}
C {lab_pin.sym} 1380 320 0 0 {name=l83 lab=gpp}
C {lab_pin.sym} 1420 320 0 0 {name=l84 lab=VDD}
T {Vsg 1.4 V at VREFP} 1430 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MRNP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l85 lab=DP_A}
C {lab_pin.sym} 20 510 0 0 {name=l86 lab=VREFN}
C {lab_pin.sym} -20 480 0 0 {name=l87 lab=gnp}
C {lab_pin.sym} 20 480 0 0 {name=l88 lab=VSS}
T {Vgs 1.6 V at VREFN} 30 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MRPN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l89 lab=VREFP}
C {lab_pin.sym} 220 510 0 0 {name=l90 lab=DN_A}
C {lab_pin.sym} 180 480 0 0 {name=l91 lab=gpn}
C {lab_pin.sym} 220 480 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MRNN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l93 lab=DN_A}
C {lab_pin.sym} 420 510 0 0 {name=l94 lab=VREFN}
C {lab_pin.sym} 380 480 0 0 {name=l95 lab=gnn}
C {lab_pin.sym} 420 480 0 0 {name=l96 lab=VSS}
T {Bottom-plate short in p2d, mid-rail, so an LVT transmission gate} 580 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 480 0 0 {name=MNSH L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l97 lab=DP_A}
C {lab_pin.sym} 820 510 0 0 {name=l98 lab=DN_A}
C {lab_pin.sym} 780 480 0 0 {name=l99 lab=P2D}
C {lab_pin.sym} 820 480 0 0 {name=l100 lab=VSS}
T {opens 1 ns after the top plates} 830 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 480 0 0 {name=MPSH L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l101 lab=DN_A}
C {lab_pin.sym} 1020 510 0 0 {name=l102 lab=DP_A}
C {lab_pin.sym} 980 480 0 0 {name=l103 lab=P2DB}
C {lab_pin.sym} 1020 480 0 0 {name=l104 lab=VDD}
T {Top-plate switches, NMOS at the 0.5 V input common mode} 1180 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=MTCP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 450 0 0 {name=l105 lab=DP_B}
C {lab_pin.sym} 1420 510 0 0 {name=l106 lab=VCMI}
C {lab_pin.sym} 1380 480 0 0 {name=l107 lab=P1}
C {lab_pin.sym} 1420 480 0 0 {name=l108 lab=VSS}
T {sampling reference} 1430 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MTCN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l109 lab=DN_B}
C {lab_pin.sym} 20 670 0 0 {name=l110 lab=VCMI}
C {lab_pin.sym} -20 640 0 0 {name=l111 lab=P1}
C {lab_pin.sym} 20 640 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MTGP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 610 0 0 {name=l113 lab=DP_B}
C {lab_pin.sym} 220 670 0 0 {name=l114 lab=VGP}
C {lab_pin.sym} 180 640 0 0 {name=l115 lab=P2}
C {lab_pin.sym} 220 640 0 0 {name=l116 lab=VSS}
T {wide, it sits inside the OTA1 loop} 230 595 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=MTGN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l117 lab=DN_B}
C {lab_pin.sym} 420 670 0 0 {name=l118 lab=VGN}
C {lab_pin.sym} 380 640 0 0 {name=l119 lab=P2}
C {lab_pin.sym} 420 640 0 0 {name=l120 lab=VSS}
