* readout for the model: SF2 and the select switch into the column, B set by the testbench at the
* levels that the cds run held

.include phases.sp
.include fixture.sp
.include ../cells/wires.sp

vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
xphases rst bline cdsg sh sel 0 phases
xcolumn col gcol vddf 0 column

xdut b lg sh sel col gcol tp inj vdd 0 readout
xwires 0 0 0 lg b 0 wires
vlg lg 0 0
vtp tp 0 0
cinj inj 0 92f

* frames: two at the empty level, then the held levels of 0.2, 0.6 and 1.0 fC
vb b 0 pwl(0 {level0}
+ 2000n {level0} 2001n {level1} 3000n {level1} 3001n {level2}
+ 4000n {level2} 4001n {level3})
