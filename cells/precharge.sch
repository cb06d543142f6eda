v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=CLF}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VPRE}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=BLINE}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MSW l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l_MSW_g lab=BLINE}
C {lab_pin.sym} 20 70 0 1 {name=l_MSW_t lab=CLF}
C {lab_pin.sym} 20 130 0 1 {name=l_MSW_b lab=VPRE}
C {lab_pin.sym} 20 100 0 1 {name=l_MSW_k lab=VSS}
T {same sizes as the gain switch} -40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 100 0 0 {name=MDUMMY l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 330 100 0 0 {name=l_MDUMMY_g lab=BLINE_B}
C {lab_pin.sym} 370 70 0 1 {name=l_MDUMMY_t lab=CLF}
C {lab_pin.sym} 370 130 0 1 {name=l_MDUMMY_b lab=CLF}
C {lab_pin.sym} 370 100 0 1 {name=l_MDUMMY_k lab=VSS}
T {half-width dummy, drain and source on clf} 310 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -200 0 0 {name=MINVP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 730 -200 0 0 {name=l_MINVP_g lab=BLINE}
C {lab_pin.sym} 770 -230 0 1 {name=l_MINVP_t lab=VDD}
C {lab_pin.sym} 770 -170 0 1 {name=l_MINVP_b lab=BLINE_B}
C {lab_pin.sym} 770 -200 0 1 {name=l_MINVP_k lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 100 0 0 {name=MINVN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 730 100 0 0 {name=l_MINVN_g lab=BLINE}
C {lab_pin.sym} 770 70 0 1 {name=l_MINVN_t lab=BLINE_B}
C {lab_pin.sym} 770 130 0 1 {name=l_MINVN_b lab=VSS}
C {lab_pin.sym} 770 100 0 1 {name=l_MINVN_k lab=VSS}
T {minimum inverter} 710 150 0 0 0.2 0.2 {}
