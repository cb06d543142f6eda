# S/H closing disturbed OUT through SF1

With SH closing at 400 ns, B still held the previous frame's level. Closing the S/H shared that charge onto S1, and the step reached the floating node A through the gate capacitance of SF1 and then OUT through C_CDS. After a low-gain frame OUT moved by about 80 mV at 405 ns, which eats into the comparator's margin of 0.5 V and shifts the baseline.

SH was then moved to 380 ns, while CDSG still clamped A to VREF, so the clamp absorbed the step. That left each frame with a memory of the one before, because B had only 10 ns to give up the last value before A was released (see the note on frame memory). SH now closes at 150 ns, 240 ns before CDSG falls, and T_CDS stays at 410 ns (CDSG falling at 390 ns to SH opening at 800 ns).

Figures are from the schematic, in runs of `signoff sim signoff/pixel.toml` with the cycle testbench at the corners named.
