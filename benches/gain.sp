laurel-frontend gain: high-gain frames of 0.2 to 1.0 fC

.include frame.sp
vtp tp 0 0
vforce force 0 0

* two empty frames, then 0.2 to 1.0 fC
idetector in charge pwl(0 0
+ 2410n 0 2410.1n 0.1u 2412n 0.1u 2412.1n 0
+ 3410n 0 3410.1n 0.2u 3412n 0.2u 3412.1n 0
+ 4410n 0 4410.1n 0.3u 4412n 0.3u 4412.1n 0
+ 5410n 0 5410.1n 0.4u 5412n 0.4u 5412.1n 0
+ 6410n 0 6410.1n 0.5u 6412n 0.5u 6412.1n 0)

.control
optran 1 1 1 10n 50u 0
save v(col) v(gcol) i(vcharge)
tran 0.5n 7u
wrdata gain.txt v(col) v(gcol) i(vcharge)
.endc
.end
