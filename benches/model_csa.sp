* csa for the model: its gains, reset level and pedestal, loaded by the pre-charge switch on
* CLF and the cds stage on OUT as in the pixel; the gain switch is driven by the testbench

.include phases.sp
.include fixture.sp
.include ../cells/wires.sp

vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
xfixture vddf 0 vbp vcasp vcasn vbn vbsf vpre vthr vref fixture
xoverflow_bias vddf 0 vof overflow_bias
xphases rst bline cdsg sh sel 0 phases

xcsa in out clf lg rst vbp vcasp vcasn vof vdd 0 csa
xprecharge clf vpre bline vdd 0 precharge
xcds out cdsg rst vref sh b vbsf vdd 0 cds
xwires in out clf lg b 0 wires
cdetector in 0 70f

* frames: two empty, 0.2, 0.6 and 1.0 fC in high gain, then empty and 10 fC with the gain
* switched at 400 ns, after BLINE has fallen, until the next reset
idetector in charge pwl(0 0
+ 2410n 0 2410.1n 0.1u 2412n 0.1u 2412.1n 0
+ 3410n 0 3410.1n 0.3u 3412n 0.3u 3412.1n 0
+ 4410n 0 4410.1n 0.5u 4412n 0.5u 4412.1n 0
+ 6410n 0 6410.1n 5u 6412n 5u 6412.1n 0)
vcharge charge 0 0
vlg lg_drive 0 pwl(0 0 5400n 0 5401n {vdd} 6000n {vdd} 6001n 0 6400n 0 6401n {vdd} 7000n {vdd} 7001n 0)
rlg lg_drive lg 1k
