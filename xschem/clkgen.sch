v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping clock generator} -400 -600 0 0 0.5 0.5 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=CLK}
C {opin.sym} -400 -480 0 0 {name=p2 lab=P1}
C {opin.sym} -400 -460 0 0 {name=p3 lab=P1B}
C {opin.sym} -400 -440 0 0 {name=p4 lab=P1D}
C {opin.sym} -400 -420 0 0 {name=p5 lab=P1DB}
C {opin.sym} -400 -400 0 0 {name=p6 lab=P2}
C {opin.sym} -400 -380 0 0 {name=p7 lab=P2B}
C {opin.sym} -400 -360 0 0 {name=p8 lab=P2D}
C {opin.sym} -400 -340 0 0 {name=p9 lab=P2DB}
C {opin.sym} -400 -280 0 0 {name=p12 lab=CH}
C {opin.sym} -400 -260 0 0 {name=p13 lab=CHB}
C {iopin.sym} -400 -320 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=VSS}
T {Input buffer} 0 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -340 0 0 {name=MNI0 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l12 lab=ckb}
C {lab_pin.sym} -20 -340 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} 20 -310 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 20 -340 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPI0 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l16 lab=ckb}
C {lab_pin.sym} -20 -400 0 0 {name=l17 lab=CLK}
C {lab_pin.sym} 20 -430 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 20 -400 0 0 {name=l19 lab=VDD}
T {minimum load on the 1 kOhm clock source} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -340 0 0 {name=MNI1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -370 0 0 {name=l20 lab=ck}
C {lab_pin.sym} 280 -340 0 0 {name=l21 lab=ckb}
C {lab_pin.sym} 320 -310 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 320 -340 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MPI1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -370 0 0 {name=l24 lab=ck}
C {lab_pin.sym} 280 -400 0 0 {name=l25 lab=ckb}
C {lab_pin.sym} 320 -430 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 320 -400 0 0 {name=l27 lab=VDD}
T {NOR latch, each side held off by the other side's delayed phase} 0 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPA1 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l28 lab=s1}
C {lab_pin.sym} -20 -200 0 0 {name=l29 lab=ckb}
C {lab_pin.sym} 20 -230 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l31 lab=VDD}
T {series PMOS 4x the NMOS} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -140 0 0 {name=MPB1 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l32 lab=n1}
C {lab_pin.sym} -20 -140 0 0 {name=l33 lab=f2}
C {lab_pin.sym} 20 -170 0 0 {name=l34 lab=s1}
C {lab_pin.sym} 20 -140 0 0 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MNA1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l36 lab=n1}
C {lab_pin.sym} -20 -80 0 0 {name=l37 lab=ckb}
C {lab_pin.sym} 20 -50 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 20 -80 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=MNB1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -110 0 0 {name=l40 lab=n1}
C {lab_pin.sym} 180 -80 0 0 {name=l41 lab=f2}
C {lab_pin.sym} 220 -50 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 220 -80 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPA2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l44 lab=s2}
C {lab_pin.sym} 580 -200 0 0 {name=l45 lab=ck}
C {lab_pin.sym} 620 -230 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 620 -200 0 0 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -140 0 0 {name=MPB2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -110 0 0 {name=l48 lab=n2}
C {lab_pin.sym} 580 -140 0 0 {name=l49 lab=f1}
C {lab_pin.sym} 620 -170 0 0 {name=l50 lab=s2}
C {lab_pin.sym} 620 -140 0 0 {name=l51 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -80 0 0 {name=MNA2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -110 0 0 {name=l52 lab=n2}
C {lab_pin.sym} 580 -80 0 0 {name=l53 lab=ck}
C {lab_pin.sym} 620 -50 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 620 -80 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=MNB2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -110 0 0 {name=l56 lab=n2}
C {lab_pin.sym} 780 -80 0 0 {name=l57 lab=f1}
C {lab_pin.sym} 820 -50 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 820 -80 0 0 {name=l59 lab=VSS}
T {Phase 1 drivers, about 0.2 pF of switch gates on each} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MND1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l60 lab=P1B}
C {lab_pin.sym} -20 160 0 0 {name=l61 lab=n1}
C {lab_pin.sym} 20 190 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPD1 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l64 lab=P1B}
C {lab_pin.sym} -20 100 0 0 {name=l65 lab=n1}
C {lab_pin.sym} 20 70 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 20 100 0 0 {name=l67 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MNC1 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l68 lab=P1}
C {lab_pin.sym} 280 160 0 0 {name=l69 lab=P1B}
C {lab_pin.sym} 320 190 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 320 160 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPC1 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l72 lab=P1}
C {lab_pin.sym} 280 100 0 0 {name=l73 lab=P1B}
C {lab_pin.sym} 320 70 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 320 100 0 0 {name=l75 lab=VDD}
T {Bottom-plate delay, 1.2 to 2.4 ns over the corners} 0 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNE1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l76 lab=d1a}
C {lab_pin.sym} -20 360 0 0 {name=l77 lab=P1}
C {lab_pin.sym} 20 390 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 20 360 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPE1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l80 lab=d1a}
C {lab_pin.sym} -20 300 0 0 {name=l81 lab=P1}
C {lab_pin.sym} 20 270 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l83 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=MNF1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l84 lab=d1b}
C {lab_pin.sym} 280 360 0 0 {name=l85 lab=d1a}
C {lab_pin.sym} 320 390 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 320 360 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MPF1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l88 lab=d1b}
C {lab_pin.sym} 280 300 0 0 {name=l89 lab=d1a}
C {lab_pin.sym} 320 270 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 320 300 0 0 {name=l91 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 360 0 0 {name=MNG1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l92 lab=P1DB}
C {lab_pin.sym} 580 360 0 0 {name=l93 lab=d1b}
C {lab_pin.sym} 620 390 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 620 360 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPG1 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l96 lab=P1DB}
C {lab_pin.sym} 580 300 0 0 {name=l97 lab=d1b}
C {lab_pin.sym} 620 270 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 620 300 0 0 {name=l99 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 0 {name=MNH1 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l100 lab=P1D}
C {lab_pin.sym} 880 360 0 0 {name=l101 lab=P1DB}
C {lab_pin.sym} 920 390 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 920 360 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MPH1 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l104 lab=P1D}
C {lab_pin.sym} 880 300 0 0 {name=l105 lab=P1DB}
C {lab_pin.sym} 920 270 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 920 300 0 0 {name=l107 lab=VDD}
T {Dead-time line, long channels so the delay tracks the switches' corner} 0 460 0 0 0.2 0.2 {}
T {L = 1.9 um holds 5.6 ns of dead time at ff_hot, 0.6 ns above the row} 0 440 0 0 0.2 0.2 {}
T {no longer, because ss_hot already gives 10.2 ns out of its transfer phase} 0 420 0 0 0.2 0.2 {}
T {PMOS twice the NMOS for even edges} 60 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MNT10 L=1.9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l108 lab=t10}
C {lab_pin.sym} -20 560 0 0 {name=l109 lab=P1D}
C {lab_pin.sym} 20 590 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 20 560 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPT10 L=1.9 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l112 lab=t10}
C {lab_pin.sym} -20 500 0 0 {name=l113 lab=P1D}
C {lab_pin.sym} 20 470 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 20 500 0 0 {name=l115 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 560 0 0 {name=MNT11 L=1.9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 530 0 0 {name=l116 lab=t11}
C {lab_pin.sym} 280 560 0 0 {name=l117 lab=t10}
C {lab_pin.sym} 320 590 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 320 560 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MPT11 L=1.9 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 530 0 0 {name=l120 lab=t11}
C {lab_pin.sym} 280 500 0 0 {name=l121 lab=t10}
C {lab_pin.sym} 320 470 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 320 500 0 0 {name=l123 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 560 0 0 {name=MNT12 L=1.9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l124 lab=t12}
C {lab_pin.sym} 580 560 0 0 {name=l125 lab=t11}
C {lab_pin.sym} 620 590 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 620 560 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MPT12 L=1.9 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l128 lab=t12}
C {lab_pin.sym} 580 500 0 0 {name=l129 lab=t11}
C {lab_pin.sym} 620 470 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 620 500 0 0 {name=l131 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 560 0 0 {name=MNT13 L=1.9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 530 0 0 {name=l132 lab=f1}
C {lab_pin.sym} 880 560 0 0 {name=l133 lab=t12}
C {lab_pin.sym} 920 590 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 920 560 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MPT13 L=1.9 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 530 0 0 {name=l136 lab=f1}
C {lab_pin.sym} 880 500 0 0 {name=l137 lab=t12}
C {lab_pin.sym} 920 470 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 920 500 0 0 {name=l139 lab=VDD}
T {Phase 2 drivers, about 0.2 pF of switch gates on each} 1400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MND2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l140 lab=P2B}
C {lab_pin.sym} 1380 160 0 0 {name=l141 lab=n2}
C {lab_pin.sym} 1420 190 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 1420 160 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MPD2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l144 lab=P2B}
C {lab_pin.sym} 1380 100 0 0 {name=l145 lab=n2}
C {lab_pin.sym} 1420 70 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 1420 100 0 0 {name=l147 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 160 0 0 {name=MNC2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 130 0 0 {name=l148 lab=P2}
C {lab_pin.sym} 1680 160 0 0 {name=l149 lab=P2B}
C {lab_pin.sym} 1720 190 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 1720 160 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MPC2 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 130 0 0 {name=l152 lab=P2}
C {lab_pin.sym} 1680 100 0 0 {name=l153 lab=P2B}
C {lab_pin.sym} 1720 70 0 0 {name=l154 lab=VDD}
C {lab_pin.sym} 1720 100 0 0 {name=l155 lab=VDD}
T {Bottom-plate delay, 1.2 to 2.4 ns over the corners} 1400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 360 0 0 {name=MNE2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 330 0 0 {name=l156 lab=d2a}
C {lab_pin.sym} 1380 360 0 0 {name=l157 lab=P2}
C {lab_pin.sym} 1420 390 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1420 360 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MPE2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 330 0 0 {name=l160 lab=d2a}
C {lab_pin.sym} 1380 300 0 0 {name=l161 lab=P2}
C {lab_pin.sym} 1420 270 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 1420 300 0 0 {name=l163 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 360 0 0 {name=MNF2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 330 0 0 {name=l164 lab=d2b}
C {lab_pin.sym} 1680 360 0 0 {name=l165 lab=d2a}
C {lab_pin.sym} 1720 390 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 1720 360 0 0 {name=l167 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=MPF2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 330 0 0 {name=l168 lab=d2b}
C {lab_pin.sym} 1680 300 0 0 {name=l169 lab=d2a}
C {lab_pin.sym} 1720 270 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 1720 300 0 0 {name=l171 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 360 0 0 {name=MNG2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l172 lab=P2DB}
C {lab_pin.sym} 1980 360 0 0 {name=l173 lab=d2b}
C {lab_pin.sym} 2020 390 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 2020 360 0 0 {name=l175 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MPG2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l176 lab=P2DB}
C {lab_pin.sym} 1980 300 0 0 {name=l177 lab=d2b}
C {lab_pin.sym} 2020 270 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 2020 300 0 0 {name=l179 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 360 0 0 {name=MNH2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 330 0 0 {name=l180 lab=P2D}
C {lab_pin.sym} 2280 360 0 0 {name=l181 lab=P2DB}
C {lab_pin.sym} 2320 390 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 2320 360 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 300 0 0 {name=MPH2 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 330 0 0 {name=l184 lab=P2D}
C {lab_pin.sym} 2280 300 0 0 {name=l185 lab=P2DB}
C {lab_pin.sym} 2320 270 0 0 {name=l186 lab=VDD}
C {lab_pin.sym} 2320 300 0 0 {name=l187 lab=VDD}
T {Dead-time line, long channels so the delay tracks the switches' corner} 1400 460 0 0 0.2 0.2 {}
T {L = 1.9 um holds 5.6 ns of dead time at ff_hot, 0.6 ns above the row} 1400 440 0 0 0.2 0.2 {}
T {no longer, because ss_hot already gives 10.2 ns out of its transfer phase} 1400 420 0 0 0.2 0.2 {}
T {PMOS twice the NMOS for even edges} 1460 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 560 0 0 {name=MNT20 L=1.9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 530 0 0 {name=l188 lab=t20}
C {lab_pin.sym} 1380 560 0 0 {name=l189 lab=P2D}
C {lab_pin.sym} 1420 590 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 1420 560 0 0 {name=l191 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MPT20 L=1.9 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 530 0 0 {name=l192 lab=t20}
C {lab_pin.sym} 1380 500 0 0 {name=l193 lab=P2D}
C {lab_pin.sym} 1420 470 0 0 {name=l194 lab=VDD}
C {lab_pin.sym} 1420 500 0 0 {name=l195 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 560 0 0 {name=MNT21 L=1.9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 530 0 0 {name=l196 lab=t21}
C {lab_pin.sym} 1680 560 0 0 {name=l197 lab=t20}
C {lab_pin.sym} 1720 590 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 1720 560 0 0 {name=l199 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=MPT21 L=1.9 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 530 0 0 {name=l200 lab=t21}
C {lab_pin.sym} 1680 500 0 0 {name=l201 lab=t20}
C {lab_pin.sym} 1720 470 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 1720 500 0 0 {name=l203 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 560 0 0 {name=MNT22 L=1.9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 530 0 0 {name=l204 lab=t22}
C {lab_pin.sym} 1980 560 0 0 {name=l205 lab=t21}
C {lab_pin.sym} 2020 590 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 2020 560 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=MPT22 L=1.9 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 530 0 0 {name=l208 lab=t22}
C {lab_pin.sym} 1980 500 0 0 {name=l209 lab=t21}
C {lab_pin.sym} 2020 470 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 2020 500 0 0 {name=l211 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 560 0 0 {name=MNT23 L=1.9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 530 0 0 {name=l212 lab=f2}
C {lab_pin.sym} 2280 560 0 0 {name=l213 lab=t22}
C {lab_pin.sym} 2320 590 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 2320 560 0 0 {name=l215 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 500 0 0 {name=MPT23 L=1.9 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 530 0 0 {name=l216 lab=f2}
C {lab_pin.sym} 2280 500 0 0 {name=l217 lab=t22}
C {lab_pin.sym} 2320 470 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 2320 500 0 0 {name=l219 lab=VDD}
T {Chopper clock: divide by two on p2d falling} 0 740 0 0 0.3 0.3 {}
T {flips in the dead time before p1, once a period, for the choppers of OTA1 and OTA2} 0 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1160 0 0 {name=MNDW0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 2 0 {name=l1000 lab=win}
C {lab_pin.sym} -20 1160 0 0 {name=l1001 lab=ckb}
C {lab_pin.sym} 20 1190 2 0 {name=l1002 lab=VSS}
C {lab_pin.sym} 20 1160 2 0 {name=l1003 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1160 0 0 {name=MNDW1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1130 2 0 {name=l1004 lab=win}
C {lab_pin.sym} 80 1160 0 0 {name=l1005 lab=P1}
C {lab_pin.sym} 120 1190 2 0 {name=l1006 lab=VSS}
C {lab_pin.sym} 120 1160 2 0 {name=l1007 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1160 0 0 {name=MNDW2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1130 2 0 {name=l1008 lab=win}
C {lab_pin.sym} 180 1160 0 0 {name=l1009 lab=P2D}
C {lab_pin.sym} 220 1190 2 0 {name=l1010 lab=VSS}
C {lab_pin.sym} 220 1160 2 0 {name=l1011 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MPDW0 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 2 0 {name=l1012 lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=l1013 lab=ckb}
C {lab_pin.sym} 20 1070 2 0 {name=l1014 lab=w1}
C {lab_pin.sym} 20 1040 2 0 {name=l1015 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 1040 0 0 {name=MPDW1 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1010 2 0 {name=l1016 lab=w1}
C {lab_pin.sym} 80 1040 0 0 {name=l1017 lab=P1}
C {lab_pin.sym} 120 1070 2 0 {name=l1018 lab=w2}
C {lab_pin.sym} 120 1040 2 0 {name=l1019 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1040 0 0 {name=MPDW2 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1010 2 0 {name=l1020 lab=w2}
C {lab_pin.sym} 180 1040 0 0 {name=l1021 lab=P2D}
C {lab_pin.sym} 220 1070 2 0 {name=l1022 lab=win}
C {lab_pin.sym} 220 1040 2 0 {name=l1023 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 960 0 0 {name=MNDW L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 2 0 {name=l1024 lab=winb}
C {lab_pin.sym} 580 960 0 0 {name=l1025 lab=win}
C {lab_pin.sym} 620 990 2 0 {name=l1026 lab=VSS}
C {lab_pin.sym} 620 960 2 0 {name=l1027 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MPDW L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 2 0 {name=l1028 lab=VDD}
C {lab_pin.sym} 580 900 0 0 {name=l1029 lab=win}
C {lab_pin.sym} 620 930 2 0 {name=l1030 lab=winb}
C {lab_pin.sym} 620 900 2 0 {name=l1031 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 960 0 0 {name=MNDM L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 930 2 0 {name=l1032 lab=dm}
C {lab_pin.sym} 880 960 0 0 {name=l1033 lab=P2}
C {lab_pin.sym} 920 990 2 0 {name=l1034 lab=qb}
C {lab_pin.sym} 920 960 2 0 {name=l1035 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MPDM L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 2 0 {name=l1036 lab=qb}
C {lab_pin.sym} 880 900 0 0 {name=l1037 lab=P2B}
C {lab_pin.sym} 920 930 2 0 {name=l1038 lab=dm}
C {lab_pin.sym} 920 900 2 0 {name=l1039 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MNDM1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 2 0 {name=l1040 lab=dmb}
C {lab_pin.sym} 1180 960 0 0 {name=l1041 lab=dm}
C {lab_pin.sym} 1220 990 2 0 {name=l1042 lab=VSS}
C {lab_pin.sym} 1220 960 2 0 {name=l1043 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MPDM1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 2 0 {name=l1044 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l1045 lab=dm}
C {lab_pin.sym} 1220 930 2 0 {name=l1046 lab=dmb}
C {lab_pin.sym} 1220 900 2 0 {name=l1047 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 960 0 0 {name=MNDM2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 930 2 0 {name=l1048 lab=dmf}
C {lab_pin.sym} 1480 960 0 0 {name=l1049 lab=dmb}
C {lab_pin.sym} 1520 990 2 0 {name=l1050 lab=VSS}
C {lab_pin.sym} 1520 960 2 0 {name=l1051 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=MPDM2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 870 2 0 {name=l1052 lab=VDD}
C {lab_pin.sym} 1480 900 0 0 {name=l1053 lab=dmb}
C {lab_pin.sym} 1520 930 2 0 {name=l1054 lab=dmf}
C {lab_pin.sym} 1520 900 2 0 {name=l1055 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MNDMF L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 2 0 {name=l1056 lab=dm}
C {lab_pin.sym} 1780 960 0 0 {name=l1057 lab=P2B}
C {lab_pin.sym} 1820 990 2 0 {name=l1058 lab=dmf}
C {lab_pin.sym} 1820 960 2 0 {name=l1059 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MPDMF L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 2 0 {name=l1060 lab=dmf}
C {lab_pin.sym} 1780 900 0 0 {name=l1061 lab=P2}
C {lab_pin.sym} 1820 930 2 0 {name=l1062 lab=dm}
C {lab_pin.sym} 1820 900 2 0 {name=l1063 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=MNDS L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 930 2 0 {name=l1064 lab=ds}
C {lab_pin.sym} 2080 960 0 0 {name=l1065 lab=win}
C {lab_pin.sym} 2120 990 2 0 {name=l1066 lab=dmb}
C {lab_pin.sym} 2120 960 2 0 {name=l1067 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=MPDS L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 870 2 0 {name=l1068 lab=dmb}
C {lab_pin.sym} 2080 900 0 0 {name=l1069 lab=winb}
C {lab_pin.sym} 2120 930 2 0 {name=l1070 lab=ds}
C {lab_pin.sym} 2120 900 2 0 {name=l1071 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 960 0 0 {name=MNDS1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 930 2 0 {name=l1072 lab=dq}
C {lab_pin.sym} 2380 960 0 0 {name=l1073 lab=ds}
C {lab_pin.sym} 2420 990 2 0 {name=l1074 lab=VSS}
C {lab_pin.sym} 2420 960 2 0 {name=l1075 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MPDS1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 2 0 {name=l1076 lab=VDD}
C {lab_pin.sym} 2380 900 0 0 {name=l1077 lab=ds}
C {lab_pin.sym} 2420 930 2 0 {name=l1078 lab=dq}
C {lab_pin.sym} 2420 900 2 0 {name=l1079 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 960 0 0 {name=MNDS2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 930 2 0 {name=l1080 lab=qb}
C {lab_pin.sym} 2680 960 0 0 {name=l1081 lab=dq}
C {lab_pin.sym} 2720 990 2 0 {name=l1082 lab=VSS}
C {lab_pin.sym} 2720 960 2 0 {name=l1083 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 900 0 0 {name=MPDS2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 870 2 0 {name=l1084 lab=VDD}
C {lab_pin.sym} 2680 900 0 0 {name=l1085 lab=dq}
C {lab_pin.sym} 2720 930 2 0 {name=l1086 lab=qb}
C {lab_pin.sym} 2720 900 2 0 {name=l1087 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 960 0 0 {name=MNDSF L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 930 2 0 {name=l1088 lab=ds}
C {lab_pin.sym} 2980 960 0 0 {name=l1089 lab=winb}
C {lab_pin.sym} 3020 990 2 0 {name=l1090 lab=qb}
C {lab_pin.sym} 3020 960 2 0 {name=l1091 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 900 0 0 {name=MPDSF L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 870 2 0 {name=l1092 lab=qb}
C {lab_pin.sym} 2980 900 0 0 {name=l1093 lab=win}
C {lab_pin.sym} 3020 930 2 0 {name=l1094 lab=ds}
C {lab_pin.sym} 3020 900 2 0 {name=l1095 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 960 0 0 {name=MNDO1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 930 2 0 {name=l1096 lab=chx}
C {lab_pin.sym} 3280 960 0 0 {name=l1097 lab=dq}
C {lab_pin.sym} 3320 990 2 0 {name=l1098 lab=VSS}
C {lab_pin.sym} 3320 960 2 0 {name=l1099 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 900 0 0 {name=MPDO1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 870 2 0 {name=l1100 lab=VDD}
C {lab_pin.sym} 3280 900 0 0 {name=l1101 lab=dq}
C {lab_pin.sym} 3320 930 2 0 {name=l1102 lab=chx}
C {lab_pin.sym} 3320 900 2 0 {name=l1103 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 960 0 0 {name=MNDO2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 930 2 0 {name=l1104 lab=CHB}
C {lab_pin.sym} 3580 960 0 0 {name=l1105 lab=chx}
C {lab_pin.sym} 3620 990 2 0 {name=l1106 lab=VSS}
C {lab_pin.sym} 3620 960 2 0 {name=l1107 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 900 0 0 {name=MPDO2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 870 2 0 {name=l1108 lab=VDD}
C {lab_pin.sym} 3580 900 0 0 {name=l1109 lab=chx}
C {lab_pin.sym} 3620 930 2 0 {name=l1110 lab=CHB}
C {lab_pin.sym} 3620 900 2 0 {name=l1111 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3900 960 0 0 {name=MNDO3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 930 2 0 {name=l1112 lab=chbx}
C {lab_pin.sym} 3880 960 0 0 {name=l1113 lab=qb}
C {lab_pin.sym} 3920 990 2 0 {name=l1114 lab=VSS}
C {lab_pin.sym} 3920 960 2 0 {name=l1115 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3900 900 0 0 {name=MPDO3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 870 2 0 {name=l1116 lab=VDD}
C {lab_pin.sym} 3880 900 0 0 {name=l1117 lab=qb}
C {lab_pin.sym} 3920 930 2 0 {name=l1118 lab=chbx}
C {lab_pin.sym} 3920 900 2 0 {name=l1119 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 960 0 0 {name=MNDO4 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 930 2 0 {name=l1120 lab=CH}
C {lab_pin.sym} 4180 960 0 0 {name=l1121 lab=chbx}
C {lab_pin.sym} 4220 990 2 0 {name=l1122 lab=VSS}
C {lab_pin.sym} 4220 960 2 0 {name=l1123 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4200 900 0 0 {name=MPDO4 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 870 2 0 {name=l1124 lab=VDD}
C {lab_pin.sym} 4180 900 0 0 {name=l1125 lab=chbx}
C {lab_pin.sym} 4220 930 2 0 {name=l1126 lab=CH}
C {lab_pin.sym} 4220 900 2 0 {name=l1127 lab=VDD}
