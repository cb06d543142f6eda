laurel-frontend cycle: frames from power-up in both gains

.include frame.sp
vforce force 0 0

* empty, 0.5 fC, empty, 10 fC, empty, 1.5 fC and a ramp to 3.35 fC before 490 ns, then 3.5 fC completed
* just before and after the threshold rises at 500 ns
idetector in charge pwl(0 0
+ 1410n 0 1410.1n 0.25u 1412n 0.25u 1412.1n 0
+ 3410n 0 3410.1n 5u 3412n 5u 3412.1n 0
+ 5110n 0 5110.1n 0.75u 5112n 0.75u 5112.1n 0 5120n 0 5120.1n 5n 5490n 5n 5490.1n 0
+ 6410n 0 6410.1n 0.75u 6412n 0.75u 6412.1n 0 6490n 0 6490.1n 1u 6492n 1u 6492.1n 0
+ 7410n 0 7410.1n 0.75u 7412n 0.75u 7412.1n 0 7600n 0 7600.1n 1u 7602n 1u 7602.1n 0)

.control
save v(col) v(gcol) v(xpix.lg) v(out) i(vcharge) i(vdd)
tran 0.5n 8u
wrdata cycle.txt v(col) v(gcol) v(xpix.lg) v(out) i(vcharge) i(vdd)
.endc
.end
