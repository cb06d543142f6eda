laurel-frontend loop: CSA loop gain from the closed-loop response, both gains, CDS clamped and released

.include ../cells/pixel.sp
.include fixture.sp
.include phases.sp

vdd vdd 0 {vdd}

* one pixel with its own fixture and column, held in the signal phase
.subckt loop_case IN OUT VDD VSS force=0 clamp=0 unlatched=0
vddf vddf VSS {vdd}
xfixture vddf VSS vbp vcasp vcasn vbn vbsf vpre vthr vref fixture
xoverflow_bias vddf VSS vof overflow_bias
xcolumn col gcol vddf VSS column
vrst rst VSS 0
vbline bline VSS 0
* an open clamp leaves A with no DC path, so in the released cases CDSG sits at the gate voltage of
* a replica clamp passing 10 pA, which makes the clamp a resistor of a few GOhm
ireplica vddf replica_gate 10p
xreplica_clamp replica_gate replica_gate vref VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
ecdsg cdsg VSS vol='clamp > 0 ? clamp : v(replica_gate)'
vsh sh VSS {vdd}
vsel sel VSS 0
vforce force VSS {force}
vtp tp VSS 0

* the latch has two DC states, so in high gain the comparator's class-A load is turned fully on to leave only the unlatched one
ebias vbn_case VSS vol='unlatched > 0 ? unlatched : v(vbn)'
xpix IN col gcol rst bline cdsg sh sel force tp vthr vpre vref vbp vcasp vcasn vbn_case vbsf vof VDD VSS pixel
vout xpix.out OUT 0
cdetector IN VSS 70f
rfeedback OUT IN 100g noisy=0
rclf xpix.clf vpre 100g noisy=0
.ends loop_case

xhigh_released in_hr out_hr vdd 0 loop_case unlatched={vdd}
xhigh_clamped in_hc out_hc vdd 0 loop_case clamp={vdd} unlatched={vdd}
xlow_released in_lr out_lr vdd 0 loop_case force={vdd}
xlow_clamped in_lc out_lc vdd 0 loop_case force={vdd} clamp={vdd}
ihigh_released 0 in_hr dc 0 ac 1
ihigh_clamped 0 in_hc dc 0 ac 1
ilow_released 0 in_lr dc 0 ac 1
ilow_clamped 0 in_lc dc 0 ac 1

.control
save v(in_hr) v(out_hr) v(in_hc) v(out_hc) v(in_lr) v(out_lr) v(in_lc) v(out_lc)
ac dec 40 1k 3g
wrdata loop.txt v(in_hr) v(out_hr) v(in_hc) v(out_hc) v(in_lr) v(out_lr) v(in_lc) v(out_lc)
.endc
.end
