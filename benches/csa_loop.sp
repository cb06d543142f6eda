laurel-frontend csa_loop: loop gain of the csa alone, both gains, CDS clamped and released

.include fixture.sp
.include ../cells/wires.sp

vdd vdd 0 {vdd}

* the next stages as OUT sees them, drawn from the kit's devices at the sizes of their inputs
.subckt next_stages OUT CDSG VREF VTHR VBN VBSF VDD VSS
* comparator: its input pair (OUT against VTHR), tail and mirror load as in cells/comparator.sch,
* without the latch and the output stages behind them
xinp drive OUT tail VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
xthr diode VTHR tail VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
xtail tail VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
xload_diode diode diode VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
xload_drive drive diode VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
* CDS stage: C_CDS (150 fF, plate A on top as in cells/cds.sch), the clamp to VREF, and SF1 in its
* own well with its current source; the S/H and C_B behind SF1 are left out
xc_cds a OUT cap_cmim w=10u l=10u m=1
xclamp a CDSG VREF VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xsf1 VSS a s1 s1 sg13_hv_pmos w=8u l=1u ng=1 m=1
xsf1_bias s1 VBSF VDD VDD sg13_hv_pmos w=6u l=2u ng=1 m=1
* an open clamp leaves A with no DC path
rhold a VREF 100g noisy=0
* the 86 fF noise band of cds: on VSS with the clamp open, floating with it closed (reset low)
xband OUT band cap_cmim w=7.5u l=7.5u m=1
xband_reset band VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xband_switch band cdsg_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xinverter_p cdsg_b CDSG VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1 m=1
xinverter_n cdsg_b CDSG VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends next_stages

* one csa with its own fixture, held in the signal phase: reset and pre-charge switches open
.subckt loop_case IN OUT VDD VSS lg=0 clamp=0
vddf vddf VSS {vdd}
xfixture vddf VSS vbp vcasp vcasn vbn vbsf vpre vthr vref fixture
xoverflow_bias vddf VSS vof overflow_bias
vcdsg cdsg VSS {clamp}
vlg lg VSS {lg}
vrst rst VSS 0
xcsa IN OUT clf lg rst vbp vcasp vcasn vof VDD VSS csa
xnext OUT cdsg vref vthr vbn vbsf VDD VSS next_stages
xwires IN OUT clf lg VSS VSS wires
* the pre-charge switch on CLF, open (BLINE low), the size of cells/precharge.sch
xprecharge clf VSS vpre VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
* the detector
cdetector IN VSS 70f
* DC paths only, far below the band, as in loop.sp: OUT to IN and CLF to VPRE
rfeedback OUT IN 100g noisy=0
rclf clf vpre 100g noisy=0
.ends loop_case

xhigh_released in_hr out_hr vdd 0 loop_case
xhigh_clamped in_hc out_hc vdd 0 loop_case clamp={vdd}
xlow_released in_lr out_lr vdd 0 loop_case lg={vdd}
xlow_clamped in_lc out_lc vdd 0 loop_case lg={vdd} clamp={vdd}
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
