# High-gain ENC stretch, attempt 2: input device area and the load

With the baseline settled, the input device carries about 29 of the 32 electrons at slow: channel noise about 23, induced gate noise about 12 and flicker about 12. The next levers were the input device's area against its flicker noise, and the load's noise (about 8 electrons).

## Analysis

Flicker ENC scales as C_in / sqrt(W L), and the channel and induced gate terms as C_in over the square root of the noise bandwidth times gm. The input gate is about 25 fF of a C_in of about 120 fF, so doubling the area lowers flicker by nearly sqrt(2) but raises C_in, and with it every white term, by about a fifth. At 8.5 uA the device is in moderate inversion, so a wider gate adds little gm. The load's current noise scales with its gm, so a longer, narrower load (with its master in the fixture scaled to match) lowers it, at the cost of headroom on OUT.

## Runs

The noise testbench's estimate at 70 fF at slow, run by hand on the schematic netlist that `signoff sim signoff/pixel.toml noise --corner slow --schematic` uses, with the sizes below changed in a copy of that netlist (and of the fixture for the load):

| Variant | Static (e-) | Two-phase (e-) | Flicker (e-) | Residual (%) |
|---|---|---|---|---|
| input 16/0.6 um, 4 fingers (as built) | 32.70 | 30.85 | 11.7 | 0.42 |
| input 12/0.6 um | 32.76 | 30.93 | 12.9 | 0.41 |
| input 24/0.6 um, 6 fingers | 33.31 | 31.40 | 10.4 | 0.44 |
| input 24/0.8 um, 6 fingers | 35.53 | 33.26 | 9.8 | 1.05 |
| load 0.5/8 um instead of 1/6 um | 32.69 | 30.57 | 11.0 | 1.62 |

## Result

The input device as built is within 0.1 electron of the best of these sizes, because flicker falls no faster than the white terms rise. The longer load buys 0.3 electron but leaves 1.6% of the reset step at 390 ns, beyond the 1% the baseline must meet, so it was not taken. The stretch of 20 electrons stays out of reach with these levers.
