* pixel held static in one phase for .noise and AC transfers, included by the noise testbench
* with its own .param line: cdet, rst_level, bline_level, cdsg_level, force_level, unlatched,
* detector_ac, probe_input and probe_load

.include ../cells/pixel.sp
.include fixture.sp
.include phases.sp

vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
xfixture vddf 0 vbp vcasp vcasn vbn vbsf vpre vthr vref fixture
xoverflow_bias vddf 0 vof overflow_bias
xcolumn col gcol vddf 0 column
vtp tp 0 0
vsh sh 0 {vdd}
vsel sel 0 0
vrst rst 0 {rst_level}
vbline bline 0 {bline_level}
vcdsg cdsg 0 {cdsg_level}
vforce force 0 {force_level}

* the latch has two DC states, so in high gain the comparator's class-A load is turned fully on to
* leave only the unlatched one
ebias vbn_case 0 vol='unlatched > 0 ? unlatched : v(vbn)'

xpix in col gcol rst bline cdsg sh sel force tp vthr vpre vref vbp vcasp vcasn vbn_case vbsf vof vdd 0 pixel
cdetector in 0 {cdet}
idetector 0 in dc 0 ac {detector_ac}

* an open reset, pre-charge or clamp leaves IN, CLF or A with no DC path, so noiseless 100 GOhm
* resistors set them; dotted names reach the pixel's nodes, and the testbench adds A's, whose name
* depends on whether the pixel is the tile's extraction
rfeedback xpix.out in 100g noisy=0
rclf xpix.clf vpre 100g noisy=0
