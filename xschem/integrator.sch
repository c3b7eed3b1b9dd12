v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First integrator network around OTA1} -400 -800 0 0 0.5 0.5 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VGP}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=VGN}
C {iopin.sym} -400 -660 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -640 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -620 0 0 {name=p5 lab=MP_A}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=MP_B}
C {iopin.sym} -400 -580 0 0 {name=p7 lab=MN_A}
C {iopin.sym} -400 -560 0 0 {name=p8 lab=MN_B}
C {iopin.sym} -400 -540 0 0 {name=p9 lab=VCM}
C {iopin.sym} -400 -520 0 0 {name=p10 lab=VCMI}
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
T {Cint1 = 111 Cu = 49.3 pF, Cdamp/Cint1 sets the 66.1 kHz pole. Top plate (M4) on the virtual ground} -20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=Cint1Pa W=10.39 L=10.39 MF=111 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=VGP}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=OUTP}
T {111 units} 230 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 0 0 0 {name=Cint1Pb W=10.39 L=10.39 MF=111 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=OUTP}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=VGP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Cint1Na W=10.39 L=10.39 MF=111 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=VGN}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 0 0 0 {name=Cint1Nb W=10.39 L=10.39 MF=111 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=VGN}
T {Cdamp samples the opposite output in p1 and dumps into the virtual ground in p2} 980 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MTCP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=MP_B}
C {lab_pin.sym} 1220 30 0 0 {name=l10 lab=VCMI}
C {lab_pin.sym} 1180 0 0 0 {name=l11 lab=P1}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=VSS}
T {top plate to VCMI} 1230 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MTCN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l13 lab=MN_B}
C {lab_pin.sym} 1420 30 0 0 {name=l14 lab=VCMI}
C {lab_pin.sym} 1380 0 0 0 {name=l15 lab=P1}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MTGP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l17 lab=MP_B}
C {lab_pin.sym} 20 190 0 0 {name=l18 lab=VGP}
C {lab_pin.sym} -20 160 0 0 {name=l19 lab=P2}
C {lab_pin.sym} 20 160 0 0 {name=l20 lab=VSS}
T {top plate to the virtual ground} 30 115 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MTGN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l21 lab=MN_B}
C {lab_pin.sym} 220 190 0 0 {name=l22 lab=VGN}
C {lab_pin.sym} 180 160 0 0 {name=l23 lab=P2}
C {lab_pin.sym} 220 160 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 160 0 0 {name=MNSAP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l25 lab=MP_A}
C {lab_pin.sym} 420 190 0 0 {name=l26 lab=OUTN}
C {lab_pin.sym} 380 160 0 0 {name=l27 lab=P1D}
C {lab_pin.sym} 420 160 0 0 {name=l28 lab=VSS}
T {cross-coupled, so Cdamp damps} 430 115 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 160 0 0 {name=MPSAP L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 620 190 0 0 {name=l30 lab=MP_A}
C {lab_pin.sym} 580 160 0 0 {name=l31 lab=P1DB}
C {lab_pin.sym} 620 160 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 160 0 0 {name=MNSAN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l33 lab=MN_A}
C {lab_pin.sym} 820 190 0 0 {name=l34 lab=OUTP}
C {lab_pin.sym} 780 160 0 0 {name=l35 lab=P1D}
C {lab_pin.sym} 820 160 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 160 0 0 {name=MPSAN L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 1020 190 0 0 {name=l38 lab=MN_A}
C {lab_pin.sym} 980 160 0 0 {name=l39 lab=P1DB}
C {lab_pin.sym} 1020 160 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 160 0 0 {name=MNSH L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l41 lab=MP_A}
C {lab_pin.sym} 1220 190 0 0 {name=l42 lab=MN_A}
C {lab_pin.sym} 1180 160 0 0 {name=l43 lab=P2D}
C {lab_pin.sym} 1220 160 0 0 {name=l44 lab=VSS}
T {bottom-plate short, charge stays differential} 1230 115 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 160 0 0 {name=MPSH L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l45 lab=MN_A}
C {lab_pin.sym} 1420 190 0 0 {name=l46 lab=MP_A}
C {lab_pin.sym} 1380 160 0 0 {name=l47 lab=P2DB}
C {lab_pin.sym} 1420 160 0 0 {name=l48 lab=VDD}
T {holds the short at VCM, so the virtual grounds settle at VCMI} 1630 115 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 160 0 0 {name=MNCM L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 130 0 0 {name=l65 lab=MP_A}
C {lab_pin.sym} 1620 190 0 0 {name=l66 lab=VCM}
C {lab_pin.sym} 1580 160 0 0 {name=l67 lab=P2D}
C {lab_pin.sym} 1620 160 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 160 0 0 {name=MPCM L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 130 0 0 {name=l69 lab=VCM}
C {lab_pin.sym} 1820 190 0 0 {name=l70 lab=MP_A}
C {lab_pin.sym} 1780 160 0 0 {name=l71 lab=P2DB}
C {lab_pin.sym} 1820 160 0 0 {name=l72 lab=VDD}
