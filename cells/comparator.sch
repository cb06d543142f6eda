v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VTHR}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=RST}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=FORCE}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=LG}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VBN}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MLOAD1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l_MLOAD1_g lab=diode}
C {lab_pin.sym} 20 -230 0 1 {name=l_MLOAD1_t lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l_MLOAD1_b lab=diode}
C {lab_pin.sym} 20 -200 0 1 {name=l_MLOAD1_k lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MLOAD2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l_MLOAD2_g lab=diode}
C {lab_pin.sym} 320 -230 0 1 {name=l_MLOAD2_t lab=VDD}
C {lab_pin.sym} 320 -170 0 1 {name=l_MLOAD2_b lab=drive}
C {lab_pin.sym} 320 -200 0 1 {name=l_MLOAD2_k lab=VDD}
T {mirror load, 2 um2 each for matching} -40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MTHR l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l_MTHR_g lab=VTHR}
C {lab_pin.sym} 20 70 0 1 {name=l_MTHR_t lab=diode}
C {lab_pin.sym} 20 130 0 1 {name=l_MTHR_b lab=tail}
C {lab_pin.sym} 20 100 0 1 {name=l_MTHR_k lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MINP l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l_MINP_g lab=INP}
C {lab_pin.sym} 320 70 0 1 {name=l_MINP_t lab=drive}
C {lab_pin.sym} 320 130 0 1 {name=l_MINP_b lab=tail}
C {lab_pin.sym} 320 100 0 1 {name=l_MINP_k lab=VSS}
T {input pair, 4 um2 each} -40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 400 0 0 {name=MTAIL l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 130 400 0 0 {name=l_MTAIL_g lab=VBN}
C {lab_pin.sym} 170 370 0 1 {name=l_MTAIL_t lab=tail}
C {lab_pin.sym} 170 430 0 1 {name=l_MTAIL_b lab=VSS}
C {lab_pin.sym} 170 400 0 1 {name=l_MTAIL_k lab=VSS}
T {0.5 uA, same size as the bias master} 110 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MFB l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l_MFB_g lab=decision}
C {lab_pin.sym} 620 70 0 1 {name=l_MFB_t lab=drive}
C {lab_pin.sym} 620 130 0 1 {name=l_MFB_b lab=fb_tail}
C {lab_pin.sym} 620 100 0 1 {name=l_MFB_k lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 100 0 0 {name=MFORCE l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 830 100 0 0 {name=l_MFORCE_g lab=FORCE}
C {lab_pin.sym} 870 70 0 1 {name=l_MFORCE_t lab=drive}
C {lab_pin.sym} 870 130 0 1 {name=l_MFORCE_b lab=fb_tail}
C {lab_pin.sym} 870 100 0 1 {name=l_MFORCE_k lab=VSS}
T {latch and force sink from their own source, so a threshold step cannot take their current away} 560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 725 400 0 0 {name=MFBS l=4u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 705 400 0 0 {name=l_MFBS_g lab=VBN}
C {lab_pin.sym} 745 370 0 1 {name=l_MFBS_t lab=fb_tail}
C {lab_pin.sym} 745 430 0 1 {name=l_MFBS_b lab=VSS}
C {lab_pin.sym} 745 400 0 1 {name=l_MFBS_k lab=VSS}
T {0.75 uA, half as much again as the tail so a held decision beats the mirror} 685 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MRST l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l_MRST_g lab=rst_b}
C {lab_pin.sym} 620 -230 0 1 {name=l_MRST_t lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l_MRST_b lab=drive}
C {lab_pin.sym} 620 -200 0 1 {name=l_MRST_k lab=VDD}
T {reset clears decision first, which turns the latch device off} 560 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -200 0 0 {name=MOUT l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1130 -200 0 0 {name=l_MOUT_g lab=drive}
C {lab_pin.sym} 1170 -230 0 1 {name=l_MOUT_t lab=VDD}
C {lab_pin.sym} 1170 -170 0 1 {name=l_MOUT_b lab=decision}
C {lab_pin.sym} 1170 -200 0 1 {name=l_MOUT_k lab=VDD}
T {small gate keeps drive fast} 1110 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 100 0 0 {name=MSINK l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 100 0 0 {name=l_MSINK_g lab=VBN}
C {lab_pin.sym} 1170 70 0 1 {name=l_MSINK_t lab=decision}
C {lab_pin.sym} 1170 130 0 1 {name=l_MSINK_b lab=VSS}
C {lab_pin.sym} 1170 100 0 1 {name=l_MSINK_k lab=VSS}
T {class-a sink, 0.5 uA} 1110 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=MCLR l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 100 0 0 {name=l_MCLR_g lab=RST}
C {lab_pin.sym} 1420 70 0 1 {name=l_MCLR_t lab=decision}
C {lab_pin.sym} 1420 130 0 1 {name=l_MCLR_b lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l_MCLR_k lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -200 0 0 {name=MBUF1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -200 0 0 {name=l_MBUF1P_g lab=decision}
C {lab_pin.sym} 1720 -230 0 1 {name=l_MBUF1P_t lab=VDD}
C {lab_pin.sym} 1720 -170 0 1 {name=l_MBUF1P_b lab=decision_b}
C {lab_pin.sym} 1720 -200 0 1 {name=l_MBUF1P_k lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 100 0 0 {name=MBUF1N l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=l_MBUF1N_g lab=decision}
C {lab_pin.sym} 1720 70 0 1 {name=l_MBUF1N_t lab=decision_b}
C {lab_pin.sym} 1720 130 0 1 {name=l_MBUF1N_b lab=VSS}
C {lab_pin.sym} 1720 100 0 1 {name=l_MBUF1N_k lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 -200 0 0 {name=MBUF2P l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1930 -200 0 0 {name=l_MBUF2P_g lab=decision_b}
C {lab_pin.sym} 1970 -230 0 1 {name=l_MBUF2P_t lab=VDD}
C {lab_pin.sym} 1970 -170 0 1 {name=l_MBUF2P_b lab=LG}
C {lab_pin.sym} 1970 -200 0 1 {name=l_MBUF2P_k lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1950 100 0 0 {name=MBUF2N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1930 100 0 0 {name=l_MBUF2N_g lab=decision_b}
C {lab_pin.sym} 1970 70 0 1 {name=l_MBUF2N_t lab=LG}
C {lab_pin.sym} 1970 130 0 1 {name=l_MBUF2N_b lab=VSS}
C {lab_pin.sym} 1970 100 0 1 {name=l_MBUF2N_k lab=VSS}
T {lg is buffered so that charge shared from the readout hold node cannot set the latch} 1660 180 0 0 0.2 0.2 {}
T {first stage trips well above the latch point, so lg moves only once the latch holds} 1660 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -200 0 0 {name=MINVP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -200 0 0 {name=l_MINVP_g lab=RST}
C {lab_pin.sym} 2320 -230 0 1 {name=l_MINVP_t lab=VDD}
C {lab_pin.sym} 2320 -170 0 1 {name=l_MINVP_b lab=rst_b}
C {lab_pin.sym} 2320 -200 0 1 {name=l_MINVP_k lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 100 0 0 {name=MINVN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 100 0 0 {name=l_MINVN_g lab=RST}
C {lab_pin.sym} 2320 70 0 1 {name=l_MINVN_t lab=rst_b}
C {lab_pin.sym} 2320 130 0 1 {name=l_MINVN_b lab=VSS}
C {lab_pin.sym} 2320 100 0 1 {name=l_MINVN_k lab=VSS}
T {minimum reset inverter} 2260 150 0 0 0.2 0.2 {}
