laurel-frontend swpt: charge ramp to the comparator's flip

.include frame.sp
vtp tp 0 0
vforce force 0 0

* 1.3 fC, below every corner's point, then a ramp to 3.0 fC over the rest of the frame, slow enough
* that the comparator's delay adds little; the threshold is held fixed here
.param vthr_block=0
idetector in charge pwl(0 0 110n 0 110.1n 0.65u 112n 0.65u 112.1n 0 120n 0 120.1n 1.95n 990n 1.95n 990.1n 0)

.control
optran 1 1 1 10n 50u 0
save v(xpix.lg) i(vcharge)
tran 0.5n 1u
wrdata swpt.txt v(xpix.lg) i(vcharge)
.endc
.end
