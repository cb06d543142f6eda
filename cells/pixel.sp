* laurel-frontend pixel

.include wires.sp

.subckt pixel IN COL GCOL RST BLINE CDSG SH SEL FORCE TP VTHR VPRE VREF VBP VCASP VCASN VBN VBSF VOF VDD VSS
xpixel IN OUT CLF COL GCOL RST BLINE CDSG SH SEL FORCE TP VTHR VPRE VREF VBP VCASP VCASN VBN VBSF VOF VDD VSS pixel_nodes
.ends pixel

* the same pixel with OUT and CLF brought out, for benches that hold it static
.subckt pixel_nodes IN OUT CLF COL GCOL RST BLINE CDSG SH SEL FORCE TP VTHR VPRE VREF VBP VCASP VCASN VBN VBSF VOF VDD VSS
xcsa IN OUT CLF LG RST VBP VCASP VCASN VOF VDD VSS csa
xcomparator OUT VTHR RST FORCE LG VBN VDD VSS comparator
xprecharge CLF VPRE BLINE VDD VSS precharge
xcds OUT CDSG RST VREF SH B VBSF VDD VSS cds
xreadout B LG SH SEL COL GCOL TP IN VDD VSS readout

xwires IN OUT CLF LG B VSS wires
.ends pixel_nodes
