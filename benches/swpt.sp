laurel-frontend swpt: charge ramp to the comparator's flip

.include frame.sp
vforce force 0 0

* 4 fC spread over the signal phase
idetector in charge pwl(0 0 410n 0 410.1n 10.5n 790n 10.5n 790.1n 0)

.control
save v(xpix.lg) i(vcharge)
tran 0.5n 1u
wrdata swpt.txt v(xpix.lg) i(vcharge)
.endc
.end
