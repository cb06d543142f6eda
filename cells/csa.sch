v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=CLF}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=LG}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=RST}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VBP}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VCASP}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VCASN}
C {iopin.sym} -400 -250 0 0 {name=p11 lab=VOF}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=VSS}
T {amplifier} -20 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M3 l=6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=LOAD}
T {load, long and narrow so its gm and noise stay low; 0.5 to 0.6 V into triode at every corner, so it passes 6.2 of the master's 8.5 uA} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=VCASP}
C {lab_pin.sym} 20 -330 0 1 {name=l6 lab=LOAD}
C {lab_pin.sym} 20 -300 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l8 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l9 lab=VCASN}
C {lab_pin.sym} 20 -230 0 1 {name=l10 lab=OUT}
C {lab_pin.sym} 20 -200 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -170 0 1 {name=l12 lab=CASCODE}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M1 l=0.6u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 20 -130 0 1 {name=l14 lab=CASCODE}
C {lab_pin.sym} 20 -100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=l16 lab=VSS}
T {input, wide for flicker noise; 6.2 uA in moderate inversion, gm/Id 20 per volt at typ and 18 at slow} 60 -110 0 0 0.2 0.2 {}
T {feedback} 300 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=C1 model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 300 -370 0 0 {name=l18 lab=IN}
T {C_H, 3.6 fF, about 4 fF with the OUT-IN wiring} 330 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=C2 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} 300 -270 0 0 {name=l20 lab=CLF}
T {C_L, 16 fF, 21.9 fC in 1.1 V} 330 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=M5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l21 lab=RST}
C {lab_pin.sym} 320 -230 0 1 {name=l22 lab=OUT}
C {lab_pin.sym} 320 -200 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 -170 0 1 {name=l24 lab=IN}
T {reset, small, its charge sets the pedestal p} 360 -210 0 0 0.2 0.2 {}
T {gain switch} 600 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -400 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l25 lab=LG}
C {lab_pin.sym} 620 -430 0 1 {name=l26 lab=CLF}
C {lab_pin.sym} 620 -400 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 -370 0 1 {name=l28 lab=IN}
T {1 um, far wider than the pre-charge switch; the dummies below take back its charge} 660 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l29 lab=LG_B}
C {lab_pin.sym} 620 -330 0 1 {name=l30 lab=CLF}
C {lab_pin.sym} 620 -300 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -270 0 1 {name=l32 lab=CLF}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l33 lab=LG_B}
C {lab_pin.sym} 620 -230 0 1 {name=l34 lab=IN}
C {lab_pin.sym} 620 -200 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 -170 0 1 {name=l36 lab=IN}
T {half-width dummies, one on each side, take back the channel charge} 660 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=M9 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l37 lab=LG}
C {lab_pin.sym} 620 -130 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 620 -100 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 620 -70 0 1 {name=l40 lab=LG_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M10 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l41 lab=LG}
C {lab_pin.sym} 620 -30 0 1 {name=l42 lab=LG_B}
C {lab_pin.sym} 620 0 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l44 lab=VSS}
T {dummy drive} 660 -60 0 0 0.2 0.2 {}
T {overflow} 900 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -400 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l45 lab=VOF}
C {lab_pin.sym} 920 -430 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 920 -400 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 -370 0 1 {name=l48 lab=IN}
T {off by about 0.25 V at the reset level, so under 1 pA at 60 C; carries the 55 uA of an over-range
charge with IN above -0.3 V, where the n+ junctions on IN and CLF would inject into the substrate; 0.7 fF} 960 -410 0 0 0.2 0.2 {}
