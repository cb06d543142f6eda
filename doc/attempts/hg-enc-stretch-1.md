# High-gain ENC stretch, attempt 1: the settled baseline

The first lever was the baseline itself. While CDSG clamps A, C_CDS loaded OUT together with the 86 fF that sets the high-gain noise bandwidth, so the CSA settled the reset step with a pole of about 110 ns (typ) and 124 ns (slow) against 290 ns of baseline. The reset switch's frozen kT/C charge settles with the same pole, so the fraction that the baseline had not reached when the clamp opened went into the signal sample. At typ 7.6% of the pedestal was left at 390 ns (12.3 of 162 mV, in the cycle testbench of the landed pixel), which with about 129 electrons of frozen charge is about 10 electrons. At slow the residual was about 9.8% and the term about 13 electrons, which no estimate had counted.

## Change

The 86 fF moved from csa to cds, with its bottom plate (BAND) on two switches to VSS: one on RST, one on CDSG inverted through an inverter whose threshold sits near the NMOS threshold, so BAND returns to VSS only after the clamp is off. The capacitor therefore loads OUT in reset and in the signal phase, as before, and floats through the baseline. C_CDS went from 300 to 150 fF. The divider onto A lost 1.2% of gain, and the clamp's kT/C (now taken from .noise of the clamp alone) is 1.7 electrons at typ. When BAND returns to VSS it kicks OUT down by about 125 mV. The kick comes after the baseline is stored and the loop restores OUT within the signal phase, so it leaves no value, only a pedestal that is the same in every frame.

Simulated on the schematic first and then on the redrawn csa and cds, the baseline pole fell to about 50 ns (typ) and 56 ns (slow).

## Figures

From `signoff run signoff/pixel.toml`, csa and cds extracted, comparator, precharge and readout schematics, the hg_enc estimate at 70 fF:

| Corner | Residual at 390 ns (%) | Reset term (e-) | Static (e-) | Two-phase (e-) |
|---|---|---|---|---|
| typ | 0.34 | 0.45 | 32.4 | 30.6 |
| slow | 0.63 | 0.87 | 34.0 | 32.3 |
| slow_cold | 0.21 | 0.25 | 29.4 | 27.9 |
| fast | 0.13 | 0.16 | 29.7 | 27.9 |

The reset term fell from about 10 to 13 electrons to under 1 electron at every corner. The low-gain offset above the switching point fell with it: lg_inl is now 0.50% of 21.9 fC at worst (fast) against 1.00% before, and pedestal_step is 29.7 dB at worst against 27.0 dB.

## Result

The binding row has 6 electrons of margin at slow with every term in. The stretch of 20 electrons is missed by 12 to 14 electrons, because the input device alone carries 29 electrons at slow (channel 23.2, induced gate 12.5, flicker 12.5 in the two-phase estimate).
