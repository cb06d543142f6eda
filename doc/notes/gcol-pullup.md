# Gain bit line recovered too slowly in the testbench

The testbench pulled GCOL up through 500 kOhm onto 1 pF. After a low-gain frame GCOL had recovered only to 2.8 V by the next SEL window, close enough to VDD/2 to make the gain bit marginal at other corners. The column pull-up is now 100 kOhm (100 ns), and the readout's pull-down still takes GCOL to about 0.1 V against it.

Figures are from the schematic, in runs of `signoff sim signoff/pixel.toml` with the cycle testbench at the corners named.

## Precharged line

A resistive pull-up fast enough to restore GCOL within 20 ns would need at most 8.7 kOhm on 1 pF, and the selected pixel's pull-down would then hold GCOL at 0.8 to 1.3 V, too close to the 1.5 V threshold at 3.0 V. The column subcircuit in `benches/phases.sp` therefore has no pull-up. A PMOS (4/0.45 um) precharges GCOL from 5 ns after SEL ends until 20 ns into the next frame, and is off during SEL, so the pull-down meets no load but the line. It is on at time zero, which gives GCOL its level at the operating point. The cycle testbench measures the restore after its 21.9 fC frame and counts more than 20 ns as an error: 7.6 ns at typ, 10.9 ns at slow, 9.5 ns at slow_cold and 5.3 ns at fast, on the extracted tile in `signoff run signoff/pixel.toml`.
