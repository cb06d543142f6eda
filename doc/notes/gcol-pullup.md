# Gain bit line recovered too slowly in the testbench

The testbench pulled GCOL up through 500 kOhm onto 1 pF. After a low-gain frame GCOL had recovered only to 2.8 V by the next SEL window, close enough to VDD/2 to make the gain bit marginal at other corners. The column pull-up is now 100 kOhm (100 ns), and the readout's pull-down still takes GCOL to about 0.1 V against it.

Figures are from the schematic, in runs of `signoff sim signoff/pixel.toml` with the cycle testbench at the corners named.
