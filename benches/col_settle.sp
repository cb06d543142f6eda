laurel-frontend col_settle: COL of readout alone as SEL rises, B held at the ends of its range

.include phases.sp
.include ../cells/wires.sp

* B from its rest at fast to the top of the low-gain swing at slow_cold
.param bottom=1.0 top=2.4

vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
xdut b lg sh sel col gcol tp 0 vdd 0 readout

xphases rst bline cdsg sh sel 0 phases
xwires 0 0 0 lg b 0 wires
xcolumn col gcol vddf 0 column
vtp tp 0 0

* hold of B as in cds: CMOS switch on SH into C_B
.subckt hold LEVEL SH B VDD VSS
xswitch_n LEVEL SH B VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
xswitch_p B SHB LEVEL VDD sg13_hv_pmos w=0.3u l=1u ng=1 m=1
xinverter_p SHB SH VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xinverter_n SHB SH VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xc_b B VSS cap_cmim w=8.12u l=8.12u m=1
.ends hold

xhold level sh b vdd 0 hold

* B level of each frame, changed while SH is open and sampled from 150 ns: bottom, top, bottom,
* top, bottom
vlevel level 0 pwl(0 {bottom} 1100n {bottom} 1101n {top} 2100n {top} 2101n {bottom}
+ 3100n {bottom} 3101n {top} 4100n {top} 4101n {bottom})

* LG from the comparator's output inverter (its size in cells/comparator.sch), set in frames 1
* and 4 and cleared by the next reset
vdecision decision_drive 0 pwl(0 {vdd} 1450n {vdd} 1451n 0 2010n 0 2011n {vdd} 4450n {vdd} 4451n 0)
rdecision decision_drive decision_b 1k
xbuffer_p lg decision_b vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xbuffer_n lg decision_b 0 0 sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1

.control
save v(col) v(sel) v(b)
tran 0.2n 5u
wrdata col_settle.txt v(col) v(sel) v(b)
.endc
.end
