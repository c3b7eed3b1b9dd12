v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror} -400 -800 0 0 0.5 0.5 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=IB1}
C {iopin.sym} -400 -660 0 0 {name=p3 lab=IB2}
C {iopin.sym} -400 -640 0 0 {name=p4 lab=IB3}
C {iopin.sym} -400 -620 0 0 {name=p5 lab=VSS}
T {Long NMOS so the ratio holds over temperature; 1 uA per 1 um finger} -20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MD L=4 W=10 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {diode, 10 uA in ten fingers} 230 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=4 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=IB1}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {4 uA to OTA1} 430 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=4 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=IB2}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=IBIAS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {4 uA to OTA2} 630 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=4 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=IB3}
C {lab_pin.sym} 820 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=VSS}
T {4 uA to OTA3} 830 -45 0 0 0.15 0.15 {}
