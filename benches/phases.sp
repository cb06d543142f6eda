* frame phases of the column sequencer, on its 10 ns clock

* a frame is 96 clocks; the bench triggers one every 100 clocks
.param clock=10n trigger=1u

.subckt phases RST BLINE CDSG SH SEL VSS bline_end=39
vrst rst_drive VSS pulse({vdd} 0 {10*clock} 1n 1n {trigger - 10*clock - 1n} {trigger})
vbline bline_drive VSS pulse({vdd} 0 {bline_end*clock} 1n 1n {trigger - bline_end*clock - 1n} {trigger})
vcdsg cdsg_drive VSS pulse({vdd} 0 {39*clock} 1n 1n {trigger - 39*clock - 1n} {trigger})
* SH is closed from time zero, so B and GH have a DC path at the operating point
vsh sh_drive VSS pulse({vdd} 0 {80*clock} 1n 1n {trigger - 65*clock - 1n} {trigger})
vsel sel_drive VSS pulse(0 {vdd} {87*clock} 1n 1n {8*clock - 1n} {trigger})

* sequencer output impedance
rrst rst_drive RST 1k
rbline bline_drive BLINE 1k
rcdsg cdsg_drive CDSG 1k
rsh sh_drive SH 1k
rsel sel_drive SEL 1k
.ends phases

* column line with its bench sink, and the gain-bit line precharged after each SEL
.subckt column COL GCOL VDDF VSS
ccol COL VSS 1p
isink VDDF sink_gate 5u
xsink_master sink_gate sink_gate VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
xsink COL sink_gate VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1

* GCOL precharge: on from 5 ns after SEL ends to 20 ns into the next frame, off during SEL,
* so that the selected pixel's pull-down meets no pull-up; it is on at time zero, which gives
* GCOL its level at the operating point
vprecharge precharge_drive VSS pulse(0 {vdd} 20n 1n 1n {95*clock - 17n} {trigger})
rprecharge precharge_drive precharge_gate 1k
xprecharge GCOL precharge_gate VDDF VDDF sg13_hv_pmos w=4u l=0.45u ng=1 m=1
cgcol GCOL VSS 1p
.ends column
