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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MSW l=0.45u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=BLINE}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=CLF}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=VPRE}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
T {minimum width and no dummy: with 1 ns edges most of the channel charge drains to VPRE,} -40 150 0 0 0.2 0.2 {}
T {so a half-width dummy over-cancels; the small switch leaves about 0.1 fC on CLF} -40 170 0 0 0.2 0.2 {}
