* laurel-frontend pixel

* the tile: five blocks, whose wires between them come from the tile's extraction
.subckt pixel IN COL GCOL RST BLINE CDSG SH SEL FORCE TP VTHR VPRE VREF VBP VCASP VCASN VBN VBSF VOF VDD VSS
xcsa IN OUT CLF LG RST VBP VCASP VCASN VOF VDD VSS csa
xcomparator OUT VTHR RST FORCE LG VBN VDD VSS comparator
xprecharge CLF VPRE BLINE VDD VSS precharge
xcds OUT CDSG RST VREF SH B VBSF VDD VSS cds
xreadout B LG SH SEL COL GCOL TP IN VDD VSS readout
.ends pixel
