laurel-frontend cds_settle: B of cds alone, driven through the CSA output resistance

.include phases.sp
.include fixture.sp
.include ../cells/wires.sp

* OUT steps above its reset level
.param base=0.9 large=1.1 small=0.061 full_scale=0.6

vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
xdut out cdsg rst vref sh b vbsf vdd 0 cds

xbias vddf 0 vbsf vref follower_bias
xphases rst bline cdsg sh sel 0 phases
xwires 0 out 0 0 b 0 wires

* csa stand-in. The closed loop in high gain is a source behind 1/(gm beta), 200 to 240 kOhm,
* loaded by the 86 fF noise-band capacitor that cds switches onto OUT in the signal phase.
* A p+ poly resistor matches that within 8% at typ, slow and fast and is 26% higher at
* slow_cold, and its own capacitance slows the pole a little more. The low-gain step (about
* 55 kOhm in the csa) goes through it too, which makes that case slower than in the csa.
xcsa_resistance drive out 0 rppd w=0.4u l=370u

* steps at 410 ns with 2 ns rise, back to the reset level at the next frame:
* empty, 21.9 fC in low gain, 0.25 fC in high gain, high-gain full scale, 0.25 fC
vdrive drive 0 pwl(0 {base}
+ 1410n {base} 1412n {base + large} 2000n {base + large} 2002n {base}
+ 2410n {base} 2412n {base + small} 3000n {base + small} 3002n {base}
+ 3410n {base} 3412n {base + full_scale} 4000n {base + full_scale} 4002n {base}
+ 4410n {base} 4412n {base + small})

* readout input on B: SF2, its select switch and the S2 preset, into the column sink
.subckt readout_input B SH SEL COL VDD VSS
xfollower VDD B S2 VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xselect S2 SEL COL VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
xpreset S2 SHB VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xinverter_p SHB SH VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xinverter_n SHB SH VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends readout_input

xreadout b sh sel col vdd 0 readout_input
xcolumn col gcol vddf 0 column

.control
save v(b)
tran 0.2n 5u
wrdata cds_settle.txt v(b)
.endc
.end
