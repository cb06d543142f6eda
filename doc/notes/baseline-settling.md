# Baseline settling at the clamp's release

While CDSG clamps A, C_CDS loads OUT, and the CSA settles the reset step with the baseline's pole. With C_CDS at 300 fF and the 86 fF noise-band capacitor on OUT, that pole was about 110 ns at typ against 290 ns of baseline. At typ 12.3 mV of the 162 mV pedestal (7.6%) was still settling when CDSG and BLINE fell at 390 ns, in the cycle testbench of the pixel with its first core. The residual cancelled in gain and pedestal, but not at the gain switch, where the pre-charge held C_L short of the level that the charge on C_H would give, so low-gain frames just above the switching point read about 0.1 fC low. It also let the fraction of the reset switch's frozen kT/C charge that the baseline had not reached into the signal sample, about 10 electrons at typ and 13 at slow, which no estimate counted.

The noise band now sits in cds with its bottom plate (BAND) on two switches to VSS, one on RST and one on CDSG inverted, so it loads OUT in reset and in the signal phase and floats through the baseline. C_CDS is 150 fF. The baseline pole is about 50 ns at typ and 56 ns at slow. The inverter's threshold sits near the NMOS threshold, so BAND returns to VSS only after the clamp is off. The charge that BAND gives back then kicks OUT down by about 125 mV at typ, after the baseline is stored. The loop restores OUT within the signal phase, and the kick is the same in every frame.

| Corner | Residual at 390 ns (% of p) | p (mV) |
|---|---|---|
| typ | 0.34 | 199 |
| slow | 0.63 | 145 |
| slow_cold | 0.21 | 142 |
| fast | 0.13 | 261 |

The cycle testbench prints the residual (residual_pct) at every corner and counts more than 1% as an error. It fits a single pole to OUT at 189, 289 and 389 ns of an empty frame and takes what is left of the step from OUT at 90 ns. The low-gain offset fell with it: lg_inl is 0.50% of 21.9 fC at worst (fast), against 1.00% before, and pedestal_step is 29.7 dB at worst (slow_cold), against 27.0 dB.

Figures are from the cycle, linearity and pedestal testbenches of `signoff run signoff/pixel.toml`, with csa and cds extracted and comparator, precharge and readout as schematics.
