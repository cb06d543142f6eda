* frame phases of the column sequencer, 1000 ns a frame

.subckt phases RST BLINE CDSG SH SEL VSS bline_fall=388n
vrst rst_drive VSS pulse({vdd} 0 100n 1n 1n 898n 1u)
vbline bline_drive VSS pulse({vdd} 0 {bline_fall} 1n 1n {998n - bline_fall} 1u)
vcdsg cdsg_drive VSS pulse({vdd} 0 390n 1n 1n 608n 1u)
vsh sh_drive VSS pulse({vdd} 0 800n 1n 1n 578n 1u)
vsel sel_drive VSS pulse(0 {vdd} 900n 1n 1n 98n 1u)

* sequencer output impedance
rrst rst_drive RST 1k
rbline bline_drive BLINE 1k
rcdsg cdsg_drive CDSG 1k
rsh sh_drive SH 1k
rsel sel_drive SEL 1k
.ends phases

* column line with its bench sink and gain-bit pull-up
.subckt column COL GCOL VDDF VSS
ccol COL VSS 1p
isink VDDF sink_gate 5u
xsink_master sink_gate sink_gate VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
xsink COL sink_gate VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
rpullup VDDF GCOL 100k
cgcol GCOL VSS 1p
.ends column
