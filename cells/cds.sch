v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -450 -500 0 0 {name=p1 lab=OUT}
C {iopin.sym} -450 -470 0 0 {name=p2 lab=CDSG}
C {iopin.sym} -450 -260 0 0 {name=p9 lab=RST}
C {iopin.sym} -450 -440 0 0 {name=p3 lab=VREF}
C {iopin.sym} -450 -410 0 0 {name=p4 lab=SH}
C {iopin.sym} -450 -380 0 0 {name=p5 lab=B}
C {iopin.sym} -450 -350 0 0 {name=p6 lab=VBSF}
C {iopin.sym} -450 -320 0 0 {name=p7 lab=VDD}
C {iopin.sym} -450 -290 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -450 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 0 -480 0 -510 {lab=A}
C {lab_pin.sym} 0 -510 0 1 {name=l1 lab=A}
N 0 -420 0 -390 {lab=OUT}
C {lab_pin.sym} 0 -390 0 1 {name=l2 lab=OUT}
T {C_CDS, 150 fF, top plate on A; it loads OUT through the baseline, so it sets the baseline pole} -40 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -225 0 0 {name=M1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -255 20 -285 {lab=A}
C {lab_pin.sym} 20 -285 0 1 {name=l3 lab=A}
N -20 -225 -60 -225 {lab=CDSG}
C {lab_pin.sym} -60 -225 0 0 {name=l4 lab=CDSG}
N 20 -195 20 -165 {lab=VREF}
C {lab_pin.sym} 20 -165 0 1 {name=l5 lab=VREF}
N 20 -225 120 -225 {lab=VSS}
C {lab_pin.sym} 120 -225 0 1 {name=l6 lab=VSS}
T {minimum size, its charge lands on A} -40 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -450 0 0 {name=M3 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 -480 520 -510 {lab=VDD}
C {lab_pin.sym} 520 -510 0 1 {name=l7 lab=VDD}
N 480 -450 440 -450 {lab=VBSF}
C {lab_pin.sym} 440 -450 0 0 {name=l8 lab=VBSF}
N 520 -420 520 -390 {lab=S1}
C {lab_pin.sym} 520 -390 0 1 {name=l9 lab=S1}
N 520 -450 620 -450 {lab=VDD}
C {lab_pin.sym} 620 -450 0 1 {name=l10 lab=VDD}
T {4 uA, wide for 0.3 V of headroom; gm/Id 6 per volt, 1.5 V above saturation at slow} 460 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -225 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 -255 520 -285 {lab=S1}
C {lab_pin.sym} 520 -285 0 1 {name=l11 lab=S1}
N 480 -225 440 -225 {lab=A}
C {lab_pin.sym} 440 -225 0 0 {name=l12 lab=A}
N 520 -195 520 -165 {lab=VSS}
C {lab_pin.sym} 520 -165 0 1 {name=l13 lab=VSS}
N 520 -225 620 -225 {lab=S1}
C {lab_pin.sym} 620 -225 0 1 {name=l14 lab=S1}
T {SF1, well tied to S1; gm/Id 9.6 per volt at typ, moderate inversion} 460 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -450 0 0 {name=M4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 -480 1020 -510 {lab=S1}
C {lab_pin.sym} 1020 -510 0 1 {name=l15 lab=S1}
N 980 -450 940 -450 {lab=SH}
C {lab_pin.sym} 940 -450 0 0 {name=l16 lab=SH}
N 1020 -420 1020 -390 {lab=B}
C {lab_pin.sym} 1020 -390 0 1 {name=l17 lab=B}
N 1020 -450 1120 -450 {lab=VSS}
C {lab_pin.sym} 1120 -450 0 1 {name=l18 lab=VSS}
T {long for R_on*C_B near 10 ns} 960 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -225 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 -255 1020 -285 {lab=S1}
C {lab_pin.sym} 1020 -285 0 1 {name=l19 lab=S1}
N 980 -225 940 -225 {lab=SHB}
C {lab_pin.sym} 940 -225 0 0 {name=l20 lab=SHB}
N 1020 -195 1020 -165 {lab=B}
C {lab_pin.sym} 1020 -165 0 1 {name=l21 lab=B}
N 1020 -225 1120 -225 {lab=VDD}
C {lab_pin.sym} 1120 -225 0 1 {name=l22 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C2 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
N 1000 -30 1000 -60 {lab=B}
C {lab_pin.sym} 1000 -60 0 1 {name=l23 lab=B}
N 1000 30 1000 60 {lab=VSS}
C {lab_pin.sym} 1000 60 0 1 {name=l24 lab=VSS}
T {C_B, 100 fF} 960 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -450 0 0 {name=M7 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 -480 1520 -510 {lab=VDD}
C {lab_pin.sym} 1520 -510 0 1 {name=l25 lab=VDD}
N 1480 -450 1440 -450 {lab=SH}
C {lab_pin.sym} 1440 -450 0 0 {name=l26 lab=SH}
N 1520 -420 1520 -390 {lab=SHB}
C {lab_pin.sym} 1520 -390 0 1 {name=l27 lab=SHB}
N 1520 -450 1620 -450 {lab=VDD}
C {lab_pin.sym} 1620 -450 0 1 {name=l28 lab=VDD}
T {SH-bar} 1460 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -225 0 0 {name=M6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 -255 1520 -285 {lab=SHB}
C {lab_pin.sym} 1520 -285 0 1 {name=l29 lab=SHB}
N 1480 -225 1440 -225 {lab=SH}
C {lab_pin.sym} 1440 -225 0 0 {name=l30 lab=SH}
N 1520 -195 1520 -165 {lab=VSS}
C {lab_pin.sym} 1520 -165 0 1 {name=l31 lab=VSS}
N 1520 -225 1620 -225 {lab=VSS}
C {lab_pin.sym} 1620 -225 0 1 {name=l32 lab=VSS}
T {clamp} -40 -600 0 0 0.3 0.3 {}
T {follower} 460 -600 0 0 0.3 0.3 {}
T {sample and hold} 960 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -450 0 0 {name=C3 model=cap_cmim w=7.5u l=7.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -480 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 2000 -420 0 1 {name=l34 lab=BAND}
T {86 fF on OUT sets the high-gain noise bandwidth near 5 MHz in the signal phase} 2040 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -225 0 0 {name=M8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -225 0 0 {name=l35 lab=RST}
C {lab_pin.sym} 2020 -255 0 1 {name=l36 lab=BAND}
C {lab_pin.sym} 2020 -225 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 2020 -195 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -225 0 0 {name=M9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -225 0 0 {name=l39 lab=CDSGB}
C {lab_pin.sym} 2320 -255 0 1 {name=l40 lab=BAND}
C {lab_pin.sym} 2320 -225 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 2320 -195 0 1 {name=l42 lab=VSS}
T {BAND floats from the end of reset until the clamp opens, so the baseline settles without the 86 fF} 2040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -450 0 0 {name=M10 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -450 0 0 {name=l43 lab=CDSG}
C {lab_pin.sym} 2620 -480 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 2620 -450 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2620 -420 0 1 {name=l46 lab=CDSGB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -225 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -225 0 0 {name=l47 lab=CDSG}
C {lab_pin.sym} 2620 -255 0 1 {name=l48 lab=CDSGB}
C {lab_pin.sym} 2620 -225 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 2620 -195 0 1 {name=l50 lab=VSS}
T {CDSG-bar with its threshold near the NMOS threshold, so BAND returns to VSS only after the clamp is off} 2560 -140 0 0 0.2 0.2 {}
T {noise band} 1960 -600 0 0 0.3 0.3 {}
