* pixel in its column, run by the frame phases

.include ../cells/pixel.sp
.include fixture.sp
.include phases.sp

vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
xfixture vddf 0 vbp vcasp vcasn vbn vbsf vpre vthr vref fixture vthr_block={vthr_block}
xoverflow_bias vddf 0 vof overflow_bias
xphases rst bline cdsg sh sel 0 phases
xcolumn col gcol vddf 0 column
xpix in col gcol rst bline cdsg sh sel force tp vthr vpre vref vbp vcasp vcasn vbn vbsf vof vdd 0 pixel
.param vthr_block=1.0

* detector, with the charge current read through vcharge
cdetector in 0 70f
vcharge charge 0 0
