laurel-frontend pedestal: forced gain switch with no input, pre-charging running and disabled

.include ../cells/pixel.sp
.include fixture.sp
.include phases.sp

vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
xfixture vddf 0 vbp vcasp vcasn vbn vbsf vpre vthr vref fixture
xoverflow_bias vddf 0 vof overflow_bias
xphases rst bline cdsg sh sel 0 phases
xphases_disabled rst_unused bline_disabled cdsg_unused sh_unused sel_unused 0 phases bline_end=10

* pre-charging running
xcolumn col gcol vddf 0 column
xpix in col gcol rst bline cdsg sh sel force tp vthr vpre vref vbp vcasp vcasn vbn vbsf vof vdd 0 pixel
cdetector in 0 70f

* pre-charging disabled: BLINE ends with RST
xcolumn_disabled col_disabled gcol_disabled vddf 0 column
xpix_disabled in_disabled col_disabled gcol_disabled rst bline_disabled cdsg sh sel force tp vthr vpre vref vbp vcasp vcasn vbn vbsf vof vdd 0 pixel
cdetector_disabled in_disabled 0 70f

vtp tp 0 0

* two unforced frames, two forced frames, one unforced
vforce force_drive 0 pwl(0 0 2500n 0 2501n {vdd} 2900n {vdd} 2901n 0 3500n 0 3501n {vdd} 3900n {vdd} 3901n 0)
rforce force_drive force 1k

.control
optran 1 1 1 10n 50u 0
save v(col) v(gcol) v(col_disabled) v(gcol_disabled)
tran 0.5n 5u
wrdata pedestal.txt v(col) v(gcol) v(col_disabled) v(gcol_disabled)
.endc
.end
