v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -450 -500 0 0 {name=p1 lab=B}
C {iopin.sym} -450 -470 0 0 {name=p2 lab=LG}
C {iopin.sym} -450 -440 0 0 {name=p3 lab=SH}
C {iopin.sym} -450 -410 0 0 {name=p4 lab=SEL}
C {iopin.sym} -450 -380 0 0 {name=p5 lab=COL}
C {iopin.sym} -450 -350 0 0 {name=p6 lab=GCOL}
C {iopin.sym} -450 -320 0 0 {name=p7 lab=TP}
C {iopin.sym} -450 -290 0 0 {name=p8 lab=INJ}
C {iopin.sym} -450 -260 0 0 {name=p9 lab=VDD}
C {iopin.sym} -450 -230 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -450 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -480 20 -510 {lab=VDD}
C {lab_pin.sym} 20 -510 0 1 {name=l1 lab=VDD}
N -20 -450 -60 -450 {lab=B}
C {lab_pin.sym} -60 -450 0 0 {name=l2 lab=B}
N 20 -420 20 -390 {lab=S2}
C {lab_pin.sym} 20 -390 0 1 {name=l3 lab=S2}
N 20 -450 120 -450 {lab=VSS}
C {lab_pin.sym} 120 -450 0 1 {name=l4 lab=VSS}
T {SF2, minimum L for gain} -40 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -225 0 0 {name=M2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -255 20 -285 {lab=S2}
C {lab_pin.sym} 20 -285 0 1 {name=l5 lab=S2}
N -20 -225 -60 -225 {lab=SEL}
C {lab_pin.sym} -60 -225 0 0 {name=l6 lab=SEL}
N 20 -195 20 -165 {lab=COL}
C {lab_pin.sym} 20 -165 0 1 {name=l7 lab=COL}
N 20 -225 120 -225 {lab=VSS}
C {lab_pin.sym} 120 -225 0 1 {name=l8 lab=VSS}
T {wide for a few mV of drop} -40 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -30 20 -60 {lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l9 lab=VDD}
N -20 0 -60 0 {lab=SHB}
C {lab_pin.sym} -60 0 0 0 {name=l10 lab=SHB}
N 20 30 20 60 {lab=S2}
C {lab_pin.sym} 20 60 0 1 {name=l11 lab=S2}
N 20 0 120 0 {lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=l12 lab=VDD}
T {holds S2 at VDD while SH is high, since a floating
S2 keeps the last column level and its overlap
charge on B then shows up as lag} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -450 0 0 {name=M4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 770 -480 770 -510 {lab=LG_BUF}
C {lab_pin.sym} 770 -510 0 1 {name=l13 lab=LG_BUF}
N 730 -450 690 -450 {lab=SH}
C {lab_pin.sym} 690 -450 0 0 {name=l14 lab=SH}
N 770 -420 770 -390 {lab=GH}
C {lab_pin.sym} 770 -390 0 1 {name=l15 lab=GH}
N 770 -450 870 -450 {lab=VSS}
C {lab_pin.sym} 870 -450 0 1 {name=l16 lab=VSS}
T {CMOS for a full VDD level} 710 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -225 0 0 {name=M5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 770 -255 770 -285 {lab=LG_BUF}
C {lab_pin.sym} 770 -285 0 1 {name=l17 lab=LG_BUF}
N 730 -225 690 -225 {lab=SHB}
C {lab_pin.sym} 690 -225 0 0 {name=l18 lab=SHB}
N 770 -195 770 -165 {lab=GH}
C {lab_pin.sym} 770 -165 0 1 {name=l19 lab=GH}
N 770 -225 870 -225 {lab=VDD}
C {lab_pin.sym} 870 -225 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 750 0 0 0 {name=C1 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
N 750 -30 750 -60 {lab=GH}
C {lab_pin.sym} 750 -60 0 1 {name=l21 lab=GH}
N 750 30 750 60 {lab=VSS}
C {lab_pin.sym} 750 60 0 1 {name=l22 lab=VSS}
T {6 fF hold} 710 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 -450 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1270 -480 1270 -510 {lab=GCOL}
C {lab_pin.sym} 1270 -510 0 1 {name=l23 lab=GCOL}
N 1230 -450 1190 -450 {lab=SEL}
C {lab_pin.sym} 1190 -450 0 0 {name=l24 lab=SEL}
N 1270 -420 1270 -390 {lab=PD}
C {lab_pin.sym} 1270 -390 0 1 {name=l25 lab=PD}
N 1270 -450 1370 -450 {lab=VSS}
C {lab_pin.sym} 1370 -450 0 1 {name=l26 lab=VSS}
T {below 0.2 V at 30 uA} 1210 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 -225 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1270 -255 1270 -285 {lab=PD}
C {lab_pin.sym} 1270 -285 0 1 {name=l27 lab=PD}
N 1230 -225 1190 -225 {lab=GH}
C {lab_pin.sym} 1190 -225 0 0 {name=l28 lab=GH}
N 1270 -195 1270 -165 {lab=VSS}
C {lab_pin.sym} 1270 -165 0 1 {name=l29 lab=VSS}
N 1270 -225 1370 -225 {lab=VSS}
C {lab_pin.sym} 1370 -225 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 -450 0 0 {name=M7 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1770 -480 1770 -510 {lab=VDD}
C {lab_pin.sym} 1770 -510 0 1 {name=l31 lab=VDD}
N 1730 -450 1690 -450 {lab=SH}
C {lab_pin.sym} 1690 -450 0 0 {name=l32 lab=SH}
N 1770 -420 1770 -390 {lab=SHB}
C {lab_pin.sym} 1770 -390 0 1 {name=l33 lab=SHB}
N 1770 -450 1870 -450 {lab=VDD}
C {lab_pin.sym} 1870 -450 0 1 {name=l34 lab=VDD}
T {SH-bar} 1710 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 -225 0 0 {name=M6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1770 -255 1770 -285 {lab=SHB}
C {lab_pin.sym} 1770 -285 0 1 {name=l35 lab=SHB}
N 1730 -225 1690 -225 {lab=SH}
C {lab_pin.sym} 1690 -225 0 0 {name=l36 lab=SH}
N 1770 -195 1770 -165 {lab=VSS}
C {lab_pin.sym} 1770 -165 0 1 {name=l37 lab=VSS}
N 1770 -225 1870 -225 {lab=VSS}
C {lab_pin.sym} 1870 -225 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2250 -450 0 0 {name=C2 model=cap_cmim w=1.37u l=1.37u m=1 spiceprefix=X}
N 2250 -480 2250 -510 {lab=INJ}
C {lab_pin.sym} 2250 -510 0 1 {name=l39 lab=INJ}
N 2250 -420 2250 -390 {lab=TP}
C {lab_pin.sym} 2250 -390 0 1 {name=l40 lab=TP}
T {C_inj, 3 fF, top plate on INJ} 2210 -380 0 0 0.2 0.2 {}
T {follower and select} -40 -600 0 0 0.3 0.3 {}
T {gain bit} 710 -600 0 0 0.3 0.3 {}
T {gain bit pull-down} 1210 -600 0 0 0.3 0.3 {}
T {test injection} 2210 -600 0 0 0.3 0.3 {}
T {gain bit buffer} 2710 -600 0 0 0.3 0.3 {}
T {keeps the sample switch's charge off LG, whose class-A pull-down is weak} 2710 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2750 -450 0 0 {name=M10 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2730 -450 0 0 {name=l60 lab=LG}
C {lab_pin.sym} 2770 -480 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2770 -450 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 2770 -420 0 1 {name=l63 lab=LG_N}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 -350 0 0 {name=M11 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2730 -350 0 0 {name=l64 lab=LG}
C {lab_pin.sym} 2770 -380 0 1 {name=l65 lab=LG_N}
C {lab_pin.sym} 2770 -350 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 2770 -320 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2750 -225 0 0 {name=M12 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2730 -225 0 0 {name=l68 lab=LG_N}
C {lab_pin.sym} 2770 -255 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2770 -225 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 2770 -195 0 1 {name=l71 lab=LG_BUF}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 -125 0 0 {name=M13 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2730 -125 0 0 {name=l72 lab=LG_N}
C {lab_pin.sym} 2770 -155 0 1 {name=l73 lab=LG_BUF}
C {lab_pin.sym} 2770 -125 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 2770 -95 0 1 {name=l75 lab=VSS}
