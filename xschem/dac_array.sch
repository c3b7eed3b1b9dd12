v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC and damping unit capacitor array} -400 -800 0 0 0.5 0.5 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=DP_A}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=DP_B}
C {iopin.sym} -400 -660 0 0 {name=p3 lab=DN_A}
C {iopin.sym} -400 -640 0 0 {name=p4 lab=DN_B}
C {iopin.sym} -400 -620 0 0 {name=p5 lab=MP_A}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=MP_B}
C {iopin.sym} -400 -580 0 0 {name=p7 lab=MN_A}
C {iopin.sym} -400 -560 0 0 {name=p8 lab=MN_B}
C {iopin.sym} -400 -540 0 0 {name=p9 lab=VSS}
T {Unit Cu 444 fF: cap_mim_m3_1 under cap_mim_m3_2, 10.39 um square. Shared M4 is the top plate, facing the virtual ground; M3 and M5 are driven. Units are repeated, not multiplied, so each draws its own mismatch. Cd/Cdamp = 10/9 = 0.8/(1.2 x 0.6)} -20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CdP1a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=DP_B}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=DP_A}
T {Cd side p} 230 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 0 0 0 {name=CdP1b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=DP_A}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=DP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CdP2a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=DP_B}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=DP_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 0 0 0 {name=CdP2b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=DP_A}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=DP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CdP3a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l9 lab=DP_B}
C {lab_pin.sym} 1000 30 0 0 {name=l10 lab=DP_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1200 0 0 0 {name=CdP3b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=DP_A}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=DP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CdP4a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l13 lab=DP_B}
C {lab_pin.sym} 1400 30 0 0 {name=l14 lab=DP_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 160 0 0 {name=CdP4b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l15 lab=DP_A}
C {lab_pin.sym} 0 190 0 0 {name=l16 lab=DP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 160 0 0 {name=CdP5a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 130 0 0 {name=l17 lab=DP_B}
C {lab_pin.sym} 200 190 0 0 {name=l18 lab=DP_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 160 0 0 {name=CdP5b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 130 0 0 {name=l19 lab=DP_A}
C {lab_pin.sym} 400 190 0 0 {name=l20 lab=DP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 160 0 0 {name=CdP6a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 130 0 0 {name=l21 lab=DP_B}
C {lab_pin.sym} 600 190 0 0 {name=l22 lab=DP_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 160 0 0 {name=CdP6b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l23 lab=DP_A}
C {lab_pin.sym} 800 190 0 0 {name=l24 lab=DP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 160 0 0 {name=CdP7a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 130 0 0 {name=l25 lab=DP_B}
C {lab_pin.sym} 1000 190 0 0 {name=l26 lab=DP_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1200 160 0 0 {name=CdP7b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l27 lab=DP_A}
C {lab_pin.sym} 1200 190 0 0 {name=l28 lab=DP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 160 0 0 {name=CdP8a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 130 0 0 {name=l29 lab=DP_B}
C {lab_pin.sym} 1400 190 0 0 {name=l30 lab=DP_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 320 0 0 {name=CdP8b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l31 lab=DP_A}
C {lab_pin.sym} 0 350 0 0 {name=l32 lab=DP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 320 0 0 {name=CdP9a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 290 0 0 {name=l33 lab=DP_B}
C {lab_pin.sym} 200 350 0 0 {name=l34 lab=DP_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 320 0 0 {name=CdP9b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 290 0 0 {name=l35 lab=DP_A}
C {lab_pin.sym} 400 350 0 0 {name=l36 lab=DP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 320 0 0 {name=CdP10a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 290 0 0 {name=l37 lab=DP_B}
C {lab_pin.sym} 600 350 0 0 {name=l38 lab=DP_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 320 0 0 {name=CdP10b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l39 lab=DP_A}
C {lab_pin.sym} 800 350 0 0 {name=l40 lab=DP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 320 0 0 {name=CdN1a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 290 0 0 {name=l41 lab=DN_B}
C {lab_pin.sym} 1000 350 0 0 {name=l42 lab=DN_A}
T {Cd side n} 1030 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1200 320 0 0 {name=CdN1b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 290 0 0 {name=l43 lab=DN_A}
C {lab_pin.sym} 1200 350 0 0 {name=l44 lab=DN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 320 0 0 {name=CdN2a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 290 0 0 {name=l45 lab=DN_B}
C {lab_pin.sym} 1400 350 0 0 {name=l46 lab=DN_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 480 0 0 {name=CdN2b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l47 lab=DN_A}
C {lab_pin.sym} 0 510 0 0 {name=l48 lab=DN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 480 0 0 {name=CdN3a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 450 0 0 {name=l49 lab=DN_B}
C {lab_pin.sym} 200 510 0 0 {name=l50 lab=DN_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 480 0 0 {name=CdN3b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 450 0 0 {name=l51 lab=DN_A}
C {lab_pin.sym} 400 510 0 0 {name=l52 lab=DN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 480 0 0 {name=CdN4a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 450 0 0 {name=l53 lab=DN_B}
C {lab_pin.sym} 600 510 0 0 {name=l54 lab=DN_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 480 0 0 {name=CdN4b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l55 lab=DN_A}
C {lab_pin.sym} 800 510 0 0 {name=l56 lab=DN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 480 0 0 {name=CdN5a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 450 0 0 {name=l57 lab=DN_B}
C {lab_pin.sym} 1000 510 0 0 {name=l58 lab=DN_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1200 480 0 0 {name=CdN5b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 450 0 0 {name=l59 lab=DN_A}
C {lab_pin.sym} 1200 510 0 0 {name=l60 lab=DN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 480 0 0 {name=CdN6a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 450 0 0 {name=l61 lab=DN_B}
C {lab_pin.sym} 1400 510 0 0 {name=l62 lab=DN_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 640 0 0 {name=CdN6b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l63 lab=DN_A}
C {lab_pin.sym} 0 670 0 0 {name=l64 lab=DN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 640 0 0 {name=CdN7a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 610 0 0 {name=l65 lab=DN_B}
C {lab_pin.sym} 200 670 0 0 {name=l66 lab=DN_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 640 0 0 {name=CdN7b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 610 0 0 {name=l67 lab=DN_A}
C {lab_pin.sym} 400 670 0 0 {name=l68 lab=DN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 640 0 0 {name=CdN8a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 610 0 0 {name=l69 lab=DN_B}
C {lab_pin.sym} 600 670 0 0 {name=l70 lab=DN_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 640 0 0 {name=CdN8b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 610 0 0 {name=l71 lab=DN_A}
C {lab_pin.sym} 800 670 0 0 {name=l72 lab=DN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 640 0 0 {name=CdN9a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 610 0 0 {name=l73 lab=DN_B}
C {lab_pin.sym} 1000 670 0 0 {name=l74 lab=DN_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1200 640 0 0 {name=CdN9b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 610 0 0 {name=l75 lab=DN_A}
C {lab_pin.sym} 1200 670 0 0 {name=l76 lab=DN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 640 0 0 {name=CdN10a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 610 0 0 {name=l77 lab=DN_B}
C {lab_pin.sym} 1400 670 0 0 {name=l78 lab=DN_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 800 0 0 {name=CdN10b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l79 lab=DN_A}
C {lab_pin.sym} 0 830 0 0 {name=l80 lab=DN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=CdampP1a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l81 lab=MP_B}
C {lab_pin.sym} 200 830 0 0 {name=l82 lab=MP_A}
T {Cdamp side p} 230 755 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 800 0 0 {name=CdampP1b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l83 lab=MP_A}
C {lab_pin.sym} 400 830 0 0 {name=l84 lab=MP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=CdampP2a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l85 lab=MP_B}
C {lab_pin.sym} 600 830 0 0 {name=l86 lab=MP_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 800 0 0 {name=CdampP2b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l87 lab=MP_A}
C {lab_pin.sym} 800 830 0 0 {name=l88 lab=MP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=CdampP3a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l89 lab=MP_B}
C {lab_pin.sym} 1000 830 0 0 {name=l90 lab=MP_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1200 800 0 0 {name=CdampP3b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l91 lab=MP_A}
C {lab_pin.sym} 1200 830 0 0 {name=l92 lab=MP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=CdampP4a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l93 lab=MP_B}
C {lab_pin.sym} 1400 830 0 0 {name=l94 lab=MP_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 960 0 0 {name=CdampP4b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l95 lab=MP_A}
C {lab_pin.sym} 0 990 0 0 {name=l96 lab=MP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 960 0 0 {name=CdampP5a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 930 0 0 {name=l97 lab=MP_B}
C {lab_pin.sym} 200 990 0 0 {name=l98 lab=MP_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 960 0 0 {name=CdampP5b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 930 0 0 {name=l99 lab=MP_A}
C {lab_pin.sym} 400 990 0 0 {name=l100 lab=MP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 960 0 0 {name=CdampP6a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 930 0 0 {name=l101 lab=MP_B}
C {lab_pin.sym} 600 990 0 0 {name=l102 lab=MP_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 960 0 0 {name=CdampP6b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 930 0 0 {name=l103 lab=MP_A}
C {lab_pin.sym} 800 990 0 0 {name=l104 lab=MP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 960 0 0 {name=CdampP7a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 930 0 0 {name=l105 lab=MP_B}
C {lab_pin.sym} 1000 990 0 0 {name=l106 lab=MP_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1200 960 0 0 {name=CdampP7b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 930 0 0 {name=l107 lab=MP_A}
C {lab_pin.sym} 1200 990 0 0 {name=l108 lab=MP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 960 0 0 {name=CdampP8a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 930 0 0 {name=l109 lab=MP_B}
C {lab_pin.sym} 1400 990 0 0 {name=l110 lab=MP_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 1120 0 0 {name=CdampP8b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=l111 lab=MP_A}
C {lab_pin.sym} 0 1150 0 0 {name=l112 lab=MP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1120 0 0 {name=CdampP9a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1090 0 0 {name=l113 lab=MP_B}
C {lab_pin.sym} 200 1150 0 0 {name=l114 lab=MP_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 1120 0 0 {name=CdampP9b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1090 0 0 {name=l115 lab=MP_A}
C {lab_pin.sym} 400 1150 0 0 {name=l116 lab=MP_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1120 0 0 {name=CdampN1a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1090 0 0 {name=l117 lab=MN_B}
C {lab_pin.sym} 600 1150 0 0 {name=l118 lab=MN_A}
T {Cdamp side n} 630 1075 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 1120 0 0 {name=CdampN1b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1090 0 0 {name=l119 lab=MN_A}
C {lab_pin.sym} 800 1150 0 0 {name=l120 lab=MN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1120 0 0 {name=CdampN2a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1090 0 0 {name=l121 lab=MN_B}
C {lab_pin.sym} 1000 1150 0 0 {name=l122 lab=MN_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1200 1120 0 0 {name=CdampN2b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1090 0 0 {name=l123 lab=MN_A}
C {lab_pin.sym} 1200 1150 0 0 {name=l124 lab=MN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1120 0 0 {name=CdampN3a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1090 0 0 {name=l125 lab=MN_B}
C {lab_pin.sym} 1400 1150 0 0 {name=l126 lab=MN_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 1280 0 0 {name=CdampN3b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l127 lab=MN_A}
C {lab_pin.sym} 0 1310 0 0 {name=l128 lab=MN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1280 0 0 {name=CdampN4a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1250 0 0 {name=l129 lab=MN_B}
C {lab_pin.sym} 200 1310 0 0 {name=l130 lab=MN_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 1280 0 0 {name=CdampN4b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1250 0 0 {name=l131 lab=MN_A}
C {lab_pin.sym} 400 1310 0 0 {name=l132 lab=MN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1280 0 0 {name=CdampN5a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1250 0 0 {name=l133 lab=MN_B}
C {lab_pin.sym} 600 1310 0 0 {name=l134 lab=MN_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 1280 0 0 {name=CdampN5b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1250 0 0 {name=l135 lab=MN_A}
C {lab_pin.sym} 800 1310 0 0 {name=l136 lab=MN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1280 0 0 {name=CdampN6a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1250 0 0 {name=l137 lab=MN_B}
C {lab_pin.sym} 1000 1310 0 0 {name=l138 lab=MN_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1200 1280 0 0 {name=CdampN6b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1250 0 0 {name=l139 lab=MN_A}
C {lab_pin.sym} 1200 1310 0 0 {name=l140 lab=MN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1280 0 0 {name=CdampN7a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1250 0 0 {name=l141 lab=MN_B}
C {lab_pin.sym} 1400 1310 0 0 {name=l142 lab=MN_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 1440 0 0 {name=CdampN7b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l143 lab=MN_A}
C {lab_pin.sym} 0 1470 0 0 {name=l144 lab=MN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1440 0 0 {name=CdampN8a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1410 0 0 {name=l145 lab=MN_B}
C {lab_pin.sym} 200 1470 0 0 {name=l146 lab=MN_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 1440 0 0 {name=CdampN8b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1410 0 0 {name=l147 lab=MN_A}
C {lab_pin.sym} 400 1470 0 0 {name=l148 lab=MN_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1440 0 0 {name=CdampN9a W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1410 0 0 {name=l149 lab=MN_B}
C {lab_pin.sym} 600 1470 0 0 {name=l150 lab=MN_A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 1440 0 0 {name=CdampN9b W=10.39 L=10.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1410 0 0 {name=l151 lab=MN_A}
C {lab_pin.sym} 800 1470 0 0 {name=l152 lab=MN_B}
T {Ring of dummy units, both plates grounded} 980 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1440 0 0 {name=CDUMa W=10.39 L=10.39 MF=34 spiceprefix=X}
C {lab_pin.sym} 1200 1410 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1200 1470 0 0 {name=l154 lab=VSS}
T {34 dummies} 1230 1395 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1400 1440 0 0 {name=CDUMb W=10.39 L=10.39 MF=34 spiceprefix=X}
C {lab_pin.sym} 1400 1410 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1400 1470 0 0 {name=l156 lab=VSS}
