# S/H closing disturbed OUT through SF1

With SH closing at 400 ns, B still held the previous frame's level. Closing the S/H shared that charge onto S1, and the step reached the floating node A through the gate capacitance of SF1 and then OUT through C_CDS. After a low-gain frame OUT moved by about 80 mV at 405 ns, which eats into the comparator's margin of 0.5 V and shifts the baseline.

SH now closes at 380 ns, while CDSG still clamps A to VREF, so the clamp absorbs the step. T_CDS stays at 410 ns (CDSG falling at 390 ns to SH opening at 800 ns). Settling is measured from SH closing at 380 ns, which is 30 ns stricter than measuring from the start of the signal phase.

Figures are from the schematic, in runs of `signoff sim signoff/pixel.toml` with the cycle testbench at the corners named.
