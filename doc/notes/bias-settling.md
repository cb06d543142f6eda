# Bias lines that had not settled

With SH open at time zero, B and GH have no DC path, Newton's method and gmin and source stepping all fail, and ngspice falls back to a transient operating point. Its default length is a hundred output steps, 50 ns in these testbenches. The column bias lines carry 10 pF and about 1 uA, so VCASP started 0.6 V away from its DC value and slewed for several microseconds into every frame testbench. OUT's baseline crept up by about 30 mV a frame and an empty frame after a low-gain frame read 34 mV low at COL, all from the testbench.

SH is now closed from time zero in the first frame, so gmin stepping finds the DC point, and every frame testbench sets `optran 1 1 1 10n 50u 0`, so a failed operating point falls back to 50 us of transient, long enough for the bias lines. With either, the same frames read within 0.1 mV of each other. One mismatch sample of the switching-point testbench stopped in the transient operating point with 20 ns steps, and ran with 10 ns steps.

Figures are from the schematic at typ, in ngspice runs of the pixel's frame deck made by hand with the run folder of `signoff sim`.
