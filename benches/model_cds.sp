* cds for the model: divider, SF1 and hold, driven through the CSA output resistance and loaded
* by the readout on B as in the pixel; OUT steps and base level come from the csa run

.include phases.sp
.include fixture.sp
.include ../cells/wires.sp

vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
xbias vddf 0 vbsf vref follower_bias
xphases rst bline cdsg sh sel 0 phases
xcolumn col gcol vddf 0 column

xdut out cdsg rst vref sh b vbsf vdd 0 cds
xreadout b lg sh sel col gcol tp inj vdd 0 readout
xwires 0 out 0 lg b 0 wires
vlg lg 0 0
vtp tp 0 0
cinj inj 0 92f

* csa stand-in, as in the settling testbench of cds alone
xcsa_resistance drive out 0 rppd w=0.4u l=370u

* frames: two empty, then the OUT steps of 0.2, 0.6 and 1.0 fC at 410 ns, back at the next frame
vdrive drive 0 pwl(0 {base}
+ 2410n {base} 2412n {base + step1} 3000n {base + step1} 3002n {base}
+ 3410n {base} 3412n {base + step2} 4000n {base + step2} 4002n {base}
+ 4410n {base} 4412n {base + step3} 5000n {base + step3} 5002n {base})
