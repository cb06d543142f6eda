laurel-frontend cycle: frames from power-up in both gains

.include frame.sp
vforce force 0 0

* empty, 0.5 fC, empty, 10 fC, empty, a slow ramp to 5 fC
idetector in charge pwl(0 0
+ 1410n 0 1410.1n 0.25u 1412n 0.25u 1412.1n 0
+ 3410n 0 3410.1n 5u 3412n 5u 3412.1n 0
+ 5410n 0 5410.1n 13.16n 5790n 13.16n 5790.1n 0)

.control
save v(col) v(gcol) v(xpix.lg) v(out) i(vcharge) i(vdd)
tran 0.5n 6u
wrdata cycle.txt v(col) v(gcol) v(xpix.lg) v(out) i(vcharge) i(vdd)
.endc
.end
