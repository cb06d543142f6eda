laurel-frontend linearity: frames of 0.25 to 30 fC across the gain switch

.include frame.sp
vforce force 0 0

* two empty frames, then one charge a frame
idetector in charge pwl(0 0
+ 2410n 0 2410.1n 0.125u 2412n 0.125u 2412.1n 0
+ 3410n 0 3410.1n 0.25u 3412n 0.25u 3412.1n 0
+ 4410n 0 4410.1n 0.5u 4412n 0.5u 4412.1n 0
+ 5410n 0 5410.1n 0.75u 5412n 0.75u 5412.1n 0
+ 6410n 0 6410.1n 1u 6412n 1u 6412.1n 0
+ 7410n 0 7410.1n 1.25u 7412n 1.25u 7412.1n 0
+ 8410n 0 8410.1n 1.5u 8412n 1.5u 8412.1n 0
+ 9410n 0 9410.1n 2u 9412n 2u 9412.1n 0
+ 10410n 0 10410.1n 3u 10412n 3u 10412.1n 0
+ 11410n 0 11410.1n 4u 11412n 4u 11412.1n 0
+ 12410n 0 12410.1n 5u 12412n 5u 12412.1n 0
+ 13410n 0 13410.1n 6u 13412n 6u 13412.1n 0
+ 14410n 0 14410.1n 7u 14412n 7u 14412.1n 0
+ 15410n 0 15410.1n 8u 15412n 8u 15412.1n 0
+ 16410n 0 16410.1n 9u 16412n 9u 16412.1n 0
+ 17410n 0 17410.1n 10u 17412n 10u 17412.1n 0
+ 18410n 0 18410.1n 10.95u 18412n 10.95u 18412.1n 0
+ 19410n 0 19410.1n 12u 19412n 12u 19412.1n 0
+ 20410n 0 20410.1n 13.5u 20412n 13.5u 20412.1n 0
+ 21410n 0 21410.1n 15u 21412n 15u 21412.1n 0)

.control
save v(col) v(gcol) i(vcharge)
tran 0.5n 22u
wrdata linearity.txt v(col) v(gcol) i(vcharge)
.endc
.end
