laurel-frontend pc_step: forced gain switch with no input on csa and the pre-charge switch alone, pre-charging running and disabled

.include fixture.sp
.include phases.sp
.include ../cells/wires.sp

vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
xfixture vddf 0 vbp vcasp vcasn vbn vbsf vpre vthr vref fixture
xoverflow_bias vddf 0 vof overflow_bias
xphases rst bline cdsg sh sel 0 phases
xphases_disabled rst_unused bline_disabled cdsg_unused sh_unused sel_unused 0 phases bline_end=10

* the next stages as OUT sees them, as in csa_loop.sp: the comparator's input pair, C_CDS with the
* clamp and SF1, and the 86 fF noise band. The band's reset switch is on RST here, as in cds. Held
* off, it let BAND carry a forced frame's low OUT into the next baseline and kick OUT by about 90 mV
* when the clamp opened.
.subckt next_stages OUT CDSG RST VREF VTHR VBN VBSF VDD VSS
xinp drive OUT tail VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
xthr diode VTHR tail VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
xtail tail VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
xload_diode diode diode VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
xload_drive drive diode VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
xc_cds a OUT cap_cmim w=10u l=10u m=1
xclamp a CDSG VREF VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xsf1 VSS a s1 s1 sg13_hv_pmos w=8u l=1u ng=1 m=1
xsf1_bias s1 VBSF VDD VDD sg13_hv_pmos w=6u l=2u ng=1 m=1
xband OUT band cap_cmim w=7.5u l=7.5u m=1
xband_reset band RST VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xband_switch band cdsg_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xinverter_p cdsg_b CDSG VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1 m=1
xinverter_n cdsg_b CDSG VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends next_stages

* csa and pre-charge switch, LG from an inverter the size of the comparator's output stage
.subckt pair IN OUT CLF LG LG_DRIVE RST BLINE CDSG VPRE VTHR VREF VBP VCASP VCASN VBN VBSF VOF VDD VSS
xcsa IN OUT CLF LG RST VBP VCASP VCASN VOF VDD VSS csa
xprecharge CLF VPRE BLINE VDD VSS precharge
xnext OUT CDSG RST VREF VTHR VBN VBSF VDD VSS next_stages
xwires IN OUT CLF LG VSS VSS wires
xbuffer_p LG lg_input VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xbuffer_n LG lg_input VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
rdrive LG_DRIVE lg_input 1k
cdetector IN VSS 70f
.ends pair

xrunning in out clf lg lg_drive rst bline cdsg vpre vthr vref vbp vcasp vcasn vbn vbsf vof vdd 0 pair
xdisabled in_disabled out_disabled clf_disabled lg_disabled lg_drive rst bline_disabled cdsg vpre vthr vref
+ vbp vcasp vcasn vbn vbsf vof vdd 0 pair

* two unforced frames, two forced frames, one unforced; LG rises at 500 ns and falls 5 ns into the
* next frame's reset, as the comparator's latch is cleared
vdrive lg_drive 0 pwl(0 {vdd} 2500n {vdd} 2501n 0 3005n 0 3006n {vdd}
+ 3500n {vdd} 3501n 0 4005n 0 4006n {vdd})

.control
optran 1 1 1 10n 50u 0
save v(out) v(lg) v(out_disabled) v(lg_disabled)
tran 0.5n 5u
wrdata pc_step.txt v(out) v(lg) v(out_disabled) v(lg_disabled)
.endc
.end
