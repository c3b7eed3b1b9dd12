v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fleischer-Laker biquad network} -400 -800 0 0 0.5 0.5 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=V1P}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=V1N}
C {iopin.sym} -400 -660 0 0 {name=p3 lab=VG2P}
C {iopin.sym} -400 -640 0 0 {name=p4 lab=VG2N}
C {iopin.sym} -400 -620 0 0 {name=p5 lab=V2P}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=V2N}
C {iopin.sym} -400 -580 0 0 {name=p7 lab=VG3P}
C {iopin.sym} -400 -560 0 0 {name=p8 lab=VG3N}
C {iopin.sym} -400 -540 0 0 {name=p9 lab=V3P}
C {iopin.sym} -400 -520 0 0 {name=p10 lab=V3N}
C {iopin.sym} -400 -500 0 0 {name=p11 lab=OUTP}
C {iopin.sym} -400 -480 0 0 {name=p12 lab=OUTN}
C {iopin.sym} -400 -460 0 0 {name=p13 lab=VCM}
C {iopin.sym} -400 -440 0 0 {name=p14 lab=VCMI}
C {ipin.sym} -400 -420 0 0 {name=p15 lab=P1}
C {ipin.sym} -400 -400 0 0 {name=p16 lab=P1B}
C {ipin.sym} -400 -380 0 0 {name=p17 lab=P1D}
C {ipin.sym} -400 -360 0 0 {name=p18 lab=P1DB}
C {ipin.sym} -400 -340 0 0 {name=p19 lab=P2}
C {ipin.sym} -400 -320 0 0 {name=p20 lab=P2D}
C {ipin.sym} -400 -300 0 0 {name=p21 lab=P2DB}
C {iopin.sym} -400 -280 0 0 {name=p22 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p23 lab=VSS}
T {Integrating caps: CA = 146 Cu, CB = 101 Cu. CA is scaled so OTA2 swings like the output} -20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CAPa W=10.39 L=10.39 MF=146 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=VG2P}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=V2P}
T {CA, 64.9 pF} 230 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 0 0 0 {name=CAPb W=10.39 L=10.39 MF=146 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=V2P}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=VG2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CANa W=10.39 L=10.39 MF=146 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=VG2N}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=V2N}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 0 0 0 {name=CANb W=10.39 L=10.39 MF=146 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=V2N}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=VG2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CBPa W=10.39 L=10.39 MF=101 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l9 lab=VG3P}
C {lab_pin.sym} 1000 30 0 0 {name=l10 lab=V3P}
T {CB, 44.9 pF} 1030 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1200 0 0 0 {name=CBPb W=10.39 L=10.39 MF=101 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=V3P}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=VG3P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CBNa W=10.39 L=10.39 MF=101 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l13 lab=VG3N}
C {lab_pin.sym} 1400 30 0 0 {name=l14 lab=V3N}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 160 0 0 {name=CBNb W=10.39 L=10.39 MF=101 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l15 lab=V3N}
C {lab_pin.sym} 0 190 0 0 {name=l16 lab=VG3N}
T {Switched caps: Cin 9 Cu, Cfb 9 Cu, Cc 13 Cu, Cq 13 Cu (Cq/CB sets Q)} 180 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 160 0 0 {name=CinPa W=10.39 L=10.39 MF=9 spiceprefix=X}
C {lab_pin.sym} 400 130 0 0 {name=l17 lab=cin_tp}
C {lab_pin.sym} 400 190 0 0 {name=l18 lab=cin_bp}
T {Cin} 430 115 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 160 0 0 {name=CinPb W=10.39 L=10.39 MF=9 spiceprefix=X}
C {lab_pin.sym} 600 130 0 0 {name=l19 lab=cin_bp}
C {lab_pin.sym} 600 190 0 0 {name=l20 lab=cin_tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 160 0 0 {name=CinNa W=10.39 L=10.39 MF=9 spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l21 lab=cin_tn}
C {lab_pin.sym} 800 190 0 0 {name=l22 lab=cin_bn}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1000 160 0 0 {name=CinNb W=10.39 L=10.39 MF=9 spiceprefix=X}
C {lab_pin.sym} 1000 130 0 0 {name=l23 lab=cin_bn}
C {lab_pin.sym} 1000 190 0 0 {name=l24 lab=cin_tn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 160 0 0 {name=CfbPa W=10.39 L=10.39 MF=9 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l25 lab=cfb_tp}
C {lab_pin.sym} 1200 190 0 0 {name=l26 lab=cfb_bp}
T {Cfb, OTA3 back to OTA2} 1230 115 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1400 160 0 0 {name=CfbPb W=10.39 L=10.39 MF=9 spiceprefix=X}
C {lab_pin.sym} 1400 130 0 0 {name=l27 lab=cfb_bp}
C {lab_pin.sym} 1400 190 0 0 {name=l28 lab=cfb_tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=CfbNa W=10.39 L=10.39 MF=9 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l29 lab=cfb_tn}
C {lab_pin.sym} 0 350 0 0 {name=l30 lab=cfb_bn}
C {sky130_fd_pr/cap_mim_m3_2.sym} 200 320 0 0 {name=CfbNb W=10.39 L=10.39 MF=9 spiceprefix=X}
C {lab_pin.sym} 200 290 0 0 {name=l31 lab=cfb_bn}
C {lab_pin.sym} 200 350 0 0 {name=l32 lab=cfb_tn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 320 0 0 {name=CcPa W=10.39 L=10.39 MF=13 spiceprefix=X}
C {lab_pin.sym} 400 290 0 0 {name=l33 lab=cc_tp}
C {lab_pin.sym} 400 350 0 0 {name=l34 lab=cc_bp}
T {Cc, OTA2 to OTA3} 430 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 320 0 0 {name=CcPb W=10.39 L=10.39 MF=13 spiceprefix=X}
C {lab_pin.sym} 600 290 0 0 {name=l35 lab=cc_bp}
C {lab_pin.sym} 600 350 0 0 {name=l36 lab=cc_tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 320 0 0 {name=CcNa W=10.39 L=10.39 MF=13 spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l37 lab=cc_tn}
C {lab_pin.sym} 800 350 0 0 {name=l38 lab=cc_bn}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1000 320 0 0 {name=CcNb W=10.39 L=10.39 MF=13 spiceprefix=X}
C {lab_pin.sym} 1000 290 0 0 {name=l39 lab=cc_bn}
C {lab_pin.sym} 1000 350 0 0 {name=l40 lab=cc_tn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 320 0 0 {name=CqPa W=10.39 L=10.39 MF=13 spiceprefix=X}
C {lab_pin.sym} 1200 290 0 0 {name=l41 lab=cq_tp}
C {lab_pin.sym} 1200 350 0 0 {name=l42 lab=cq_bp}
T {Cq, damping around OTA3} 1230 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1400 320 0 0 {name=CqPb W=10.39 L=10.39 MF=13 spiceprefix=X}
C {lab_pin.sym} 1400 290 0 0 {name=l43 lab=cq_bp}
C {lab_pin.sym} 1400 350 0 0 {name=l44 lab=cq_tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=CqNa W=10.39 L=10.39 MF=13 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l45 lab=cq_tn}
C {lab_pin.sym} 0 510 0 0 {name=l46 lab=cq_bn}
C {sky130_fd_pr/cap_mim_m3_2.sym} 200 480 0 0 {name=CqNb W=10.39 L=10.39 MF=13 spiceprefix=X}
C {lab_pin.sym} 200 450 0 0 {name=l47 lab=cq_bn}
C {lab_pin.sym} 200 510 0 0 {name=l48 lab=cq_tn}
T {Cin: samples V1 in p1 on the same side, dumps into VG2 in p2} 380 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=MINCP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l49 lab=cin_tp}
C {lab_pin.sym} 620 510 0 0 {name=l50 lab=VCMI}
C {lab_pin.sym} 580 480 0 0 {name=l51 lab=P1}
C {lab_pin.sym} 620 480 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MINCN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l53 lab=cin_tn}
C {lab_pin.sym} 820 510 0 0 {name=l54 lab=VCMI}
C {lab_pin.sym} 780 480 0 0 {name=l55 lab=P1}
C {lab_pin.sym} 820 480 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=MINGP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l57 lab=cin_tp}
C {lab_pin.sym} 1020 510 0 0 {name=l58 lab=VG2P}
C {lab_pin.sym} 980 480 0 0 {name=l59 lab=P2}
C {lab_pin.sym} 1020 480 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MINGN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l61 lab=cin_tn}
C {lab_pin.sym} 1220 510 0 0 {name=l62 lab=VG2N}
C {lab_pin.sym} 1180 480 0 0 {name=l63 lab=P2}
C {lab_pin.sym} 1220 480 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 480 0 0 {name=MNINSP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 450 0 0 {name=l65 lab=cin_bp}
C {lab_pin.sym} 1420 510 0 0 {name=l66 lab=V1P}
C {lab_pin.sym} 1380 480 0 0 {name=l67 lab=P1D}
C {lab_pin.sym} 1420 480 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=MPINSP L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l69 lab=V1P}
C {lab_pin.sym} 20 670 0 0 {name=l70 lab=cin_bp}
C {lab_pin.sym} -20 640 0 0 {name=l71 lab=P1DB}
C {lab_pin.sym} 20 640 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 640 0 0 {name=MNINSN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 610 0 0 {name=l73 lab=cin_bn}
C {lab_pin.sym} 220 670 0 0 {name=l74 lab=V1N}
C {lab_pin.sym} 180 640 0 0 {name=l75 lab=P1D}
C {lab_pin.sym} 220 640 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 640 0 0 {name=MPINSN L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l77 lab=V1N}
C {lab_pin.sym} 420 670 0 0 {name=l78 lab=cin_bn}
C {lab_pin.sym} 380 640 0 0 {name=l79 lab=P1DB}
C {lab_pin.sym} 420 640 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 640 0 0 {name=MNINSH L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 610 0 0 {name=l81 lab=cin_bp}
C {lab_pin.sym} 620 670 0 0 {name=l82 lab=cin_bn}
C {lab_pin.sym} 580 640 0 0 {name=l83 lab=P2D}
C {lab_pin.sym} 620 640 0 0 {name=l84 lab=VSS}
T {bottom-plate short} 630 595 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 640 0 0 {name=MPINSH L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 610 0 0 {name=l85 lab=cin_bn}
C {lab_pin.sym} 820 670 0 0 {name=l86 lab=cin_bp}
C {lab_pin.sym} 780 640 0 0 {name=l87 lab=P2DB}
C {lab_pin.sym} 820 640 0 0 {name=l88 lab=VDD}
T {Cfb: reset in p1, V3 straight into VG2 in p2 (inverting)} 980 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=MFBCP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l89 lab=cfb_tp}
C {lab_pin.sym} 1220 670 0 0 {name=l90 lab=VCMI}
C {lab_pin.sym} 1180 640 0 0 {name=l91 lab=P1}
C {lab_pin.sym} 1220 640 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 640 0 0 {name=MFBCN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 610 0 0 {name=l93 lab=cfb_tn}
C {lab_pin.sym} 1420 670 0 0 {name=l94 lab=VCMI}
C {lab_pin.sym} 1380 640 0 0 {name=l95 lab=P1}
C {lab_pin.sym} 1420 640 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MFBGP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=cfb_tp}
C {lab_pin.sym} 20 830 0 0 {name=l98 lab=VG2P}
C {lab_pin.sym} -20 800 0 0 {name=l99 lab=P2}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MFBGN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l101 lab=cfb_tn}
C {lab_pin.sym} 220 830 0 0 {name=l102 lab=VG2N}
C {lab_pin.sym} 180 800 0 0 {name=l103 lab=P2}
C {lab_pin.sym} 220 800 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=MNFBRP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l105 lab=cfb_bp}
C {lab_pin.sym} 420 830 0 0 {name=l106 lab=VCM}
C {lab_pin.sym} 380 800 0 0 {name=l107 lab=P1D}
C {lab_pin.sym} 420 800 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MPFBRP L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l109 lab=VCM}
C {lab_pin.sym} 620 830 0 0 {name=l110 lab=cfb_bp}
C {lab_pin.sym} 580 800 0 0 {name=l111 lab=P1DB}
C {lab_pin.sym} 620 800 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 800 0 0 {name=MNFBRN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l113 lab=cfb_bn}
C {lab_pin.sym} 820 830 0 0 {name=l114 lab=VCM}
C {lab_pin.sym} 780 800 0 0 {name=l115 lab=P1D}
C {lab_pin.sym} 820 800 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 800 0 0 {name=MPFBRN L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l117 lab=VCM}
C {lab_pin.sym} 1020 830 0 0 {name=l118 lab=cfb_bn}
C {lab_pin.sym} 980 800 0 0 {name=l119 lab=P1DB}
C {lab_pin.sym} 1020 800 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=MNFBSP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l121 lab=cfb_bp}
C {lab_pin.sym} 1220 830 0 0 {name=l122 lab=V3P}
C {lab_pin.sym} 1180 800 0 0 {name=l123 lab=P2D}
C {lab_pin.sym} 1220 800 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=MPFBSP L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l125 lab=V3P}
C {lab_pin.sym} 1420 830 0 0 {name=l126 lab=cfb_bp}
C {lab_pin.sym} 1380 800 0 0 {name=l127 lab=P2DB}
C {lab_pin.sym} 1420 800 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=MNFBSN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l129 lab=cfb_bn}
C {lab_pin.sym} 20 990 0 0 {name=l130 lab=V3N}
C {lab_pin.sym} -20 960 0 0 {name=l131 lab=P2D}
C {lab_pin.sym} 20 960 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 960 0 0 {name=MPFBSN L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l133 lab=V3N}
C {lab_pin.sym} 220 990 0 0 {name=l134 lab=cfb_bn}
C {lab_pin.sym} 180 960 0 0 {name=l135 lab=P2DB}
C {lab_pin.sym} 220 960 0 0 {name=l136 lab=VDD}
T {Cc: reset in p2, V2 of the other side into VG3 in p1} 380 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 960 0 0 {name=MCCCP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l137 lab=cc_tp}
C {lab_pin.sym} 620 990 0 0 {name=l138 lab=VCMI}
C {lab_pin.sym} 580 960 0 0 {name=l139 lab=P2}
C {lab_pin.sym} 620 960 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=MCCCN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l141 lab=cc_tn}
C {lab_pin.sym} 820 990 0 0 {name=l142 lab=VCMI}
C {lab_pin.sym} 780 960 0 0 {name=l143 lab=P2}
C {lab_pin.sym} 820 960 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 960 0 0 {name=MCCGP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l145 lab=cc_tp}
C {lab_pin.sym} 1020 990 0 0 {name=l146 lab=VG3P}
C {lab_pin.sym} 980 960 0 0 {name=l147 lab=P1}
C {lab_pin.sym} 1020 960 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MCCGN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l149 lab=cc_tn}
C {lab_pin.sym} 1220 990 0 0 {name=l150 lab=VG3N}
C {lab_pin.sym} 1180 960 0 0 {name=l151 lab=P1}
C {lab_pin.sym} 1220 960 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 960 0 0 {name=MNCCRP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l153 lab=cc_bp}
C {lab_pin.sym} 1420 990 0 0 {name=l154 lab=VCM}
C {lab_pin.sym} 1380 960 0 0 {name=l155 lab=P2D}
C {lab_pin.sym} 1420 960 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1120 0 0 {name=MPCCRP L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l157 lab=VCM}
C {lab_pin.sym} 20 1150 0 0 {name=l158 lab=cc_bp}
C {lab_pin.sym} -20 1120 0 0 {name=l159 lab=P2DB}
C {lab_pin.sym} 20 1120 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1120 0 0 {name=MNCCRN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1090 0 0 {name=l161 lab=cc_bn}
C {lab_pin.sym} 220 1150 0 0 {name=l162 lab=VCM}
C {lab_pin.sym} 180 1120 0 0 {name=l163 lab=P2D}
C {lab_pin.sym} 220 1120 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1120 0 0 {name=MPCCRN L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1090 0 0 {name=l165 lab=VCM}
C {lab_pin.sym} 420 1150 0 0 {name=l166 lab=cc_bn}
C {lab_pin.sym} 380 1120 0 0 {name=l167 lab=P2DB}
C {lab_pin.sym} 420 1120 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1120 0 0 {name=MNCCSP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1090 0 0 {name=l169 lab=cc_bp}
C {lab_pin.sym} 620 1150 0 0 {name=l170 lab=V2N}
C {lab_pin.sym} 580 1120 0 0 {name=l171 lab=P1D}
C {lab_pin.sym} 620 1120 0 0 {name=l172 lab=VSS}
T {cross-coupled} 630 1075 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1120 0 0 {name=MPCCSP L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1090 0 0 {name=l173 lab=V2N}
C {lab_pin.sym} 820 1150 0 0 {name=l174 lab=cc_bp}
C {lab_pin.sym} 780 1120 0 0 {name=l175 lab=P1DB}
C {lab_pin.sym} 820 1120 0 0 {name=l176 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1120 0 0 {name=MNCCSN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1090 0 0 {name=l177 lab=cc_bn}
C {lab_pin.sym} 1020 1150 0 0 {name=l178 lab=V2P}
C {lab_pin.sym} 980 1120 0 0 {name=l179 lab=P1D}
C {lab_pin.sym} 1020 1120 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1120 0 0 {name=MPCCSN L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 0 {name=l181 lab=V2P}
C {lab_pin.sym} 1220 1150 0 0 {name=l182 lab=cc_bn}
C {lab_pin.sym} 1180 1120 0 0 {name=l183 lab=P1DB}
C {lab_pin.sym} 1220 1120 0 0 {name=l184 lab=VDD}
T {Cq: samples V3 of the other side in p2, dumps into VG3 in p1} 1380 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MQCP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l185 lab=cq_tp}
C {lab_pin.sym} 20 1310 0 0 {name=l186 lab=VCMI}
C {lab_pin.sym} -20 1280 0 0 {name=l187 lab=P2}
C {lab_pin.sym} 20 1280 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1280 0 0 {name=MQCN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1250 0 0 {name=l189 lab=cq_tn}
C {lab_pin.sym} 220 1310 0 0 {name=l190 lab=VCMI}
C {lab_pin.sym} 180 1280 0 0 {name=l191 lab=P2}
C {lab_pin.sym} 220 1280 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1280 0 0 {name=MQGP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1250 0 0 {name=l193 lab=cq_tp}
C {lab_pin.sym} 420 1310 0 0 {name=l194 lab=VG3P}
C {lab_pin.sym} 380 1280 0 0 {name=l195 lab=P1}
C {lab_pin.sym} 420 1280 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1280 0 0 {name=MQGN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1250 0 0 {name=l197 lab=cq_tn}
C {lab_pin.sym} 620 1310 0 0 {name=l198 lab=VG3N}
C {lab_pin.sym} 580 1280 0 0 {name=l199 lab=P1}
C {lab_pin.sym} 620 1280 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1280 0 0 {name=MNQSP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1250 0 0 {name=l201 lab=cq_bp}
C {lab_pin.sym} 820 1310 0 0 {name=l202 lab=V3N}
C {lab_pin.sym} 780 1280 0 0 {name=l203 lab=P2D}
C {lab_pin.sym} 820 1280 0 0 {name=l204 lab=VSS}
T {cross-coupled} 830 1235 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1280 0 0 {name=MPQSP L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1250 0 0 {name=l205 lab=V3N}
C {lab_pin.sym} 1020 1310 0 0 {name=l206 lab=cq_bp}
C {lab_pin.sym} 980 1280 0 0 {name=l207 lab=P2DB}
C {lab_pin.sym} 1020 1280 0 0 {name=l208 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1280 0 0 {name=MNQSN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 0 {name=l209 lab=cq_bn}
C {lab_pin.sym} 1220 1310 0 0 {name=l210 lab=V3P}
C {lab_pin.sym} 1180 1280 0 0 {name=l211 lab=P2D}
C {lab_pin.sym} 1220 1280 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1280 0 0 {name=MPQSN L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 0 {name=l213 lab=V3P}
C {lab_pin.sym} 1420 1310 0 0 {name=l214 lab=cq_bn}
C {lab_pin.sym} 1380 1280 0 0 {name=l215 lab=P2DB}
C {lab_pin.sym} 1420 1280 0 0 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1440 0 0 {name=MNQSH L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l217 lab=cq_bp}
C {lab_pin.sym} 20 1470 0 0 {name=l218 lab=cq_bn}
C {lab_pin.sym} -20 1440 0 0 {name=l219 lab=P1D}
C {lab_pin.sym} 20 1440 0 0 {name=l220 lab=VSS}
T {bottom-plate short} 30 1395 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1440 0 0 {name=MPQSH L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1410 0 0 {name=l221 lab=cq_bn}
C {lab_pin.sym} 220 1470 0 0 {name=l222 lab=cq_bp}
C {lab_pin.sym} 180 1440 0 0 {name=l223 lab=P1DB}
C {lab_pin.sym} 220 1440 0 0 {name=l224 lab=VDD}
T {Output gates: closed in p1 only, so the Cfb and Cq recharge in p2 stays off the pins, which hold on their 2 pF} 380 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1440 0 0 {name=MNOUTP L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1410 0 0 {name=l225 lab=OUTP}
C {lab_pin.sym} 620 1470 0 0 {name=l226 lab=V3P}
C {lab_pin.sym} 580 1440 0 0 {name=l227 lab=P1}
C {lab_pin.sym} 620 1440 0 0 {name=l228 lab=VSS}
T {equal gate areas, so the signal-dependent channel charge cancels on the held pin; 8/0.15 and 3.44/0.35, so the pins lag V3 less while OTA3 integrates} 630 1395 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1440 0 0 {name=MPOUTP L=0.35 W=3.44 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1410 0 0 {name=l229 lab=V3P}
C {lab_pin.sym} 820 1470 0 0 {name=l230 lab=OUTP}
C {lab_pin.sym} 780 1440 0 0 {name=l231 lab=P1B}
C {lab_pin.sym} 820 1440 0 0 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1440 0 0 {name=MNOUTN L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1410 0 0 {name=l233 lab=OUTN}
C {lab_pin.sym} 1020 1470 0 0 {name=l234 lab=V3N}
C {lab_pin.sym} 980 1440 0 0 {name=l235 lab=P1}
C {lab_pin.sym} 1020 1440 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1440 0 0 {name=MPOUTN L=0.35 W=3.44 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l237 lab=V3N}
C {lab_pin.sym} 1220 1470 0 0 {name=l238 lab=OUTN}
C {lab_pin.sym} 1180 1440 0 0 {name=l239 lab=P1B}
C {lab_pin.sym} 1220 1440 0 0 {name=l240 lab=VDD}
T {Wire loads: integrating-cap bottom plates at 1%, switched-cap plates and routing} 1380 1420 0 0 0.2 0.2 {}
C {capa.sym} 0 1600 0 0 {name=CWV2P m=1 value=670f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1570 0 0 {name=l241 lab=V2P}
C {lab_pin.sym} 0 1630 0 0 {name=l242 lab=VSS}
T {wire load} 30 1555 0 0 0.15 0.15 {}
C {capa.sym} 200 1600 0 0 {name=CWV2N m=1 value=670f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1570 0 0 {name=l243 lab=V2N}
C {lab_pin.sym} 200 1630 0 0 {name=l244 lab=VSS}
C {capa.sym} 400 1600 0 0 {name=CWV3P m=1 value=470f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1570 0 0 {name=l245 lab=V3P}
C {lab_pin.sym} 400 1630 0 0 {name=l246 lab=VSS}
C {capa.sym} 600 1600 0 0 {name=CWV3N m=1 value=470f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1570 0 0 {name=l247 lab=V3N}
C {lab_pin.sym} 600 1630 0 0 {name=l248 lab=VSS}
C {capa.sym} 800 1600 0 0 {name=CWVG2P m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1570 0 0 {name=l249 lab=VG2P}
C {lab_pin.sym} 800 1630 0 0 {name=l250 lab=VSS}
C {capa.sym} 1000 1600 0 0 {name=CWVG2N m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1570 0 0 {name=l251 lab=VG2N}
C {lab_pin.sym} 1000 1630 0 0 {name=l252 lab=VSS}
C {capa.sym} 1200 1600 0 0 {name=CWVG3P m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1570 0 0 {name=l253 lab=VG3P}
C {lab_pin.sym} 1200 1630 0 0 {name=l254 lab=VSS}
C {capa.sym} 1400 1600 0 0 {name=CWVG3N m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 1570 0 0 {name=l255 lab=VG3N}
C {lab_pin.sym} 1400 1630 0 0 {name=l256 lab=VSS}
C {capa.sym} 0 1760 0 0 {name=CWV1P m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1730 0 0 {name=l257 lab=V1P}
C {lab_pin.sym} 0 1790 0 0 {name=l258 lab=VSS}
C {capa.sym} 200 1760 0 0 {name=CWV1N m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1730 0 0 {name=l259 lab=V1N}
C {lab_pin.sym} 200 1790 0 0 {name=l260 lab=VSS}
C {capa.sym} 400 1760 0 0 {name=CWcin_bp m=1 value=45f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1730 0 0 {name=l261 lab=cin_bp}
C {lab_pin.sym} 400 1790 0 0 {name=l262 lab=VSS}
C {capa.sym} 600 1760 0 0 {name=CWcin_bn m=1 value=45f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1730 0 0 {name=l263 lab=cin_bn}
C {lab_pin.sym} 600 1790 0 0 {name=l264 lab=VSS}
C {capa.sym} 800 1760 0 0 {name=CWcfb_bp m=1 value=45f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1730 0 0 {name=l265 lab=cfb_bp}
C {lab_pin.sym} 800 1790 0 0 {name=l266 lab=VSS}
C {capa.sym} 1000 1760 0 0 {name=CWcfb_bn m=1 value=45f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1730 0 0 {name=l267 lab=cfb_bn}
C {lab_pin.sym} 1000 1790 0 0 {name=l268 lab=VSS}
C {capa.sym} 1200 1760 0 0 {name=CWcc_bp m=1 value=60f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1730 0 0 {name=l269 lab=cc_bp}
C {lab_pin.sym} 1200 1790 0 0 {name=l270 lab=VSS}
C {capa.sym} 1400 1760 0 0 {name=CWcc_bn m=1 value=60f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 1730 0 0 {name=l271 lab=cc_bn}
C {lab_pin.sym} 1400 1790 0 0 {name=l272 lab=VSS}
C {capa.sym} 0 1920 0 0 {name=CWcq_bp m=1 value=60f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1890 0 0 {name=l273 lab=cq_bp}
C {lab_pin.sym} 0 1950 0 0 {name=l274 lab=VSS}
C {capa.sym} 200 1920 0 0 {name=CWcq_bn m=1 value=60f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1890 0 0 {name=l275 lab=cq_bn}
C {lab_pin.sym} 200 1950 0 0 {name=l276 lab=VSS}
C {capa.sym} 400 1920 0 0 {name=CWcin_tp m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1890 0 0 {name=l277 lab=cin_tp}
C {lab_pin.sym} 400 1950 0 0 {name=l278 lab=VSS}
C {capa.sym} 600 1920 0 0 {name=CWcin_tn m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1890 0 0 {name=l279 lab=cin_tn}
C {lab_pin.sym} 600 1950 0 0 {name=l280 lab=VSS}
C {capa.sym} 800 1920 0 0 {name=CWcfb_tp m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1890 0 0 {name=l281 lab=cfb_tp}
C {lab_pin.sym} 800 1950 0 0 {name=l282 lab=VSS}
C {capa.sym} 1000 1920 0 0 {name=CWcfb_tn m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1890 0 0 {name=l283 lab=cfb_tn}
C {lab_pin.sym} 1000 1950 0 0 {name=l284 lab=VSS}
C {capa.sym} 1200 1920 0 0 {name=CWcc_tp m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1890 0 0 {name=l285 lab=cc_tp}
C {lab_pin.sym} 1200 1950 0 0 {name=l286 lab=VSS}
C {capa.sym} 1400 1920 0 0 {name=CWcc_tn m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 1890 0 0 {name=l287 lab=cc_tn}
C {lab_pin.sym} 1400 1950 0 0 {name=l288 lab=VSS}
C {capa.sym} 0 2080 0 0 {name=CWcq_tp m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2050 0 0 {name=l289 lab=cq_tp}
C {lab_pin.sym} 0 2110 0 0 {name=l290 lab=VSS}
C {capa.sym} 200 2080 0 0 {name=CWcq_tn m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 2050 0 0 {name=l291 lab=cq_tn}
C {lab_pin.sym} 200 2110 0 0 {name=l292 lab=VSS}
