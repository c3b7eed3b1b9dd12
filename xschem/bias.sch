v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror} -200 -320 0 0 0.4 0.4 {}
T {Long NMOS so the mirror ratio holds from -40 to 85 C; 2.5 uA per finger} -200 -280 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=IB1}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=IB2}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=IB3}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD L=4 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
