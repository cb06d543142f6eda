laurel-frontend noise: output noise at B in the signal phase, both gains

.include ../cells/pixel.sp
.include fixture.sp
.include phases.sp

vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
xfixture vddf 0 vbp vcasp vcasn vbn vbsf vpre vthr vref fixture
vtp tp 0 0

* signal phase held static: reset, pre-charge and clamp open, S/H tracking
xclamp_open cdsg vref vddf 0 clamp_open
vrst rst 0 0
vbline bline 0 0
vsh sh 0 {vdd}
vsel sel 0 0
vhigh_gain force 0 0
vlow_gain force_low 0 {vdd}

* the latch has two DC states, so the comparator's class-A load is turned fully on to leave only the unlatched one
vcomparator_high vbn_high 0 {vdd}

* an open reset leaves IN and CLF with no DC path, so noiseless 100 GOhm resistors set them
xcolumn col gcol vddf 0 column
xpix in out clf col gcol rst bline cdsg sh sel force tp vthr vpre vref vbp vcasp vcasn vbn_high vbsf vdd 0 pixel_nodes
cdetector in 0 70f
rfeedback out in 100g noisy=0
rclf clf vpre 100g noisy=0
idetector in 0 dc 0 ac 1

xcolumn_low col_low gcol_low vddf 0 column
xpix_low in_low out_low clf_low col_low gcol_low rst bline cdsg sh sel force_low tp vthr vpre vref vbp vcasp vcasn vbn vbsf vdd 0 pixel_nodes
cdetector_low in_low 0 70f
rfeedback_low out_low in_low 100g noisy=0
idetector_low in_low 0 dc 0 ac 1

.control
noise v(xpix.b) idetector dec 40 100 10g
setplot previous
wrdata noise_high.txt onoise_spectrum inoise_spectrum
destroy all
noise v(xpix_low.b) idetector_low dec 40 100 10g
setplot previous
wrdata noise_low.txt onoise_spectrum inoise_spectrum
.endc
.end
