* column periphery stand-in

.subckt fixture VDDF VSS VBP VCASP VCASN VBN VBSF VPRE VTHR VREF
.param vthr_set=0.7 vthr_block=1.0

* csa load and cascodes
ibp VBP VSS 8.5u
xmaster_bp VBP VBP VDDF VDDF sg13_hv_pmos w=1u l=6u ng=1 m=1
icasp VCASP VSS 1u
xmaster_casp VCASP VCASP VDDF VDDF sg13_hv_pmos w=0.5u l=10u ng=1 m=1
icasn VDDF VCASN 1u
xmaster_casn VCASN VCASN VSS VSS sg13_hv_nmos w=0.5u l=8u ng=1 m=1

* comparator tail
ibn VDDF VBN 0.5u
xmaster_bn VBN VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1

* follower current and clamp reference
xfollower_bias VDDF VSS VBSF VREF follower_bias

* replica csa held in reset, with its own overflow bias
xreplica_overflow VDDF VSS vof_replica overflow_bias
xreplica VPRE VPRE VPRE VSS VDDF VBP VCASP VCASN vof_replica VDDF VSS csa

* threshold setting, raised when the decision window closes (clock 50) and held until the next reset,
* so that no new decision comes too late for B to settle
ethreshold thr_in VSS VPRE VSS 1
vthreshold thr_set thr_in {vthr_set}
vblock thr_block thr_set pulse(0 {vthr_block} 500n 1n 1n 499n 1u)
rthreshold thr_block VTHR 1k

* column decoupling
cdec_bp VBP VDDF 10p
cdec_casp VCASP VDDF 10p
cdec_casn VCASN VSS 10p
cdec_bn VBN VSS 10p
cdec_pre VPRE VSS 10p
cdec_thr VTHR VSS 10p
.ends fixture

.subckt follower_bias VDDF VSS VBSF VREF
ibsf VBSF VSS 4u
xmaster_bsf VBSF VBSF VDDF VDDF sg13_hv_pmos w=6u l=2u ng=1 m=1
vreference ref_set VSS 0.4
rreference ref_set VREF 1k
cdec_bsf VBSF VDDF 10p
cdec_ref VREF VSS 10p
.ends follower_bias

* overflow gate: enough for 55 uA through the csa's overflow device with IN above -0.3 V, and
* little enough to keep it under 1 pA at the reset level at ss and 60 C (not at ff and 60 C, where
* its leakage grows steeply with VOF)
.subckt overflow_bias VDDF VSS VOF
iof VDDF VOF 1.2u
xmaster_of VOF VOF VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
cdec_of VOF VSS 10p
.ends overflow_bias
