# Transient check of the two-phase noise estimate

The two-phase estimate takes each CDS sample through its own phase's transfer, so it reads lower than the static one, which takes both samples through the signal phase. Before hg_enc took it, the estimate was checked against a transient of one source on the same netlist. The source is the input device's channel noise, the largest term.

`make noise-check` runs `signoff sim signoff/noise_check/pixel.toml noise_check --corner typ`, with csa and cds extracted and the other blocks as schematics, as in the pixel's configuration. The testbench puts a 0 V source in series with the input device's gate and takes its transfer to B and to OUT and A from AC runs. The white level of the device's channel noise, referred to that gate, comes from .noise at B over the same transfer, the median from 100 kHz to 10 MHz (10.86 nV/sqrt(Hz)). Both estimates are computed for a white source of that density alone. The transient gives the same source as trrandom in series with the gate, a Gaussian value every 0.5 ns with sigma sqrt(S / (2 x 0.5 ns)), over 9 run folders of 50 frames with seeds 101 to 109, one ngspice thread each and no charge. Every other device is silent in transient. The held value of B at 860 ns in every frame but the first of each folder gives 441 samples, whose rms about their mean, over the charge gain at B, is the transient's ENC. Its 95% interval comes from the chi-square distribution with 440 degrees of freedom.

| Figure | Electrons |
|---|---|
| transient, 441 frames | 22.18 |
| transient, 95% interval | 20.80 to 23.75 |
| two-phase estimate | 22.16 |
| static estimate | 23.84 |

The two-phase estimate lies inside the interval, 1.36 electrons above its lower end, so the check passed and hg_enc takes the two-phase estimate. The static estimate lies just above the interval's upper end. With the baseline settled, the baseline pole is close to the signal phase's, so the two estimates differ by only 7% for this source.

The transient covers the white channel noise of the input device only. The estimate's other terms (induced gate noise, flicker, the load, cds and the sampled charges) are not checked by it. The run took 26 minutes on 8 cores.
