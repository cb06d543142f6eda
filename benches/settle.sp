laurel-frontend settle: B after SH closes, for large steps both ways

.include frame.sp
vtp tp 0 0
vforce force 0 0

* empty, 21.9 fC, 0.25 fC, 1.5 fC
idetector in charge pwl(0 0
+ 1410n 0 1410.1n 10.95u 1412n 10.95u 1412.1n 0
+ 2410n 0 2410.1n 0.125u 2412n 0.125u 2412.1n 0
+ 3410n 0 3410.1n 0.75u 3412n 0.75u 3412.1n 0)

.control
optran 1 1 1 10n 50u 0
save v(xpix.b) i(vcharge)
tran 0.2n 4u
wrdata settle.txt v(xpix.b) i(vcharge)
.endc
.end
