# Late comparator decisions

The comparator stayed live until SH opened at 800 ns. A charge close to the switching point can cross late, because the comparator's decision time grows as the overdrive shrinks (about 50 ns at 10 mV). A decision after about 690 ns leaves B too little time to settle on the low-gain value, while GH still samples the gain bit, so the value and its gain bit disagree.

The column periphery now raises VTHR by 1.0 V at 500 ns and returns it between 960 and 1000 ns. No new decision can start then, and a latched LG stays latched. A charge within about 20% above the switching point may now be read in high gain, which the high-gain range covers. The step reaches OUT through the overlap capacitance of the comparator pair and disturbs B by about 2 mV (high gain) to 10 mV (low gain) for some tens of ns. A 60 ns ramp starting at 600 ns kept the disturbance inside the settling window and gave 300 ns at every corner, so the step was moved to 500 ns, where it recovers while the signal itself is still settling. The cycle testbench adds two frames that complete a 3.5 fC charge at 490 ns and at 600 ns, and counts an error if the value decoded with its gain bit misses the charge by more than 2% of the 21.9 fC range. The switching-point testbench keeps VTHR fixed, since it measures the comparator itself.

Figures are from the schematic, in runs of `signoff sim signoff/pixel.toml` with the settle and cycle testbenches at the corners named.
