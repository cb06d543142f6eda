# Late comparator decisions

The comparator stayed live until SH opened at 800 ns. A charge close to the switching point can cross late, because the comparator's decision time grows as the overdrive shrinks (about 50 ns at 10 mV). A decision after about 690 ns leaves B too little time to settle on the low-gain value, while GH still samples the gain bit, so the value and its gain bit disagree.

The column periphery now raises VTHR by 1.0 V at 500 ns and holds it until the next reset. No new decision can start then, and a latched LG stays latched. A charge within about 20% above the switching point may now be read in high gain, which the high-gain range covers. The step reaches OUT through the overlap capacitance of the comparator pair and disturbs B by a few mV for some tens of ns, which it recovers from while the signal itself is still settling. A decision in progress when VTHR rises must complete or leave LG untouched (see the note on the threshold step). The switching-point testbench keeps VTHR fixed, since it measures the comparator itself.

Figures are from the schematic, in runs of `signoff sim signoff/pixel.toml` with the settle and cycle testbenches at the corners named.
