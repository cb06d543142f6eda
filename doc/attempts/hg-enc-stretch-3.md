# High-gain ENC stretch, attempt 3: current into the input device and the noise bandwidth

The supply row leaves 2.8 uA at typ (17.2 uA of 20). The last levers were that current moved into the input device, and the noise bandwidth within the settling margin.

## Analysis

The CSA's own output pole sets the high-gain noise bandwidth, with the 86 fF of the noise band on OUT. Its white output noise then goes as kT / (beta C_OUT), whatever the input device's gm, because a higher gm widens the bandwidth by as much as it lowers the density. More current only helps with a larger capacitor on OUT, which keeps the pole where it is, and then the white ENC falls as the square root of the gm gained. In moderate inversion 24% more current gives about 11% more gm, so at best about 5% less white noise. A larger capacitor alone lowers the bandwidth, and the settling row pays for it.

## Runs

The noise testbench's estimate at 70 fF at slow, run by hand on the schematic netlist as in the second attempt, with the CSA's bias current (ibp in the fixture) and the noise band's capacitor changed:

| Variant | Static (e-) | Two-phase (e-) |
|---|---|---|
| 8.5 uA, 86 fF (as built) | 32.70 | 30.85 |
| 10.5 uA, 86 fF | 32.70 | 30.93 |
| 8.5 uA, 100 fF | 31.38 | 30.12 |
| 10.5 uA, 100 fF | 31.40 | 30.22 |
| 10.5 uA, 115 fF | 30.20 | 29.57 |

The settling testbench on the extracted core at slow, from the decks of `signoff run signoff/pixel.toml` with only the noise band's capacitor changed in the extracted cds: 177.2 ns with 86 fF (7.5 um) and 198.3 ns with 98 fF (8.0 um), against the 200 ns of cds_settling. cds alone (cds_settling_drawn) is already at 195.0 ns at slow_cold.

## Result

Current alone buys nothing. A larger band buys 0.7 to 1.3 electrons, but 98 fF already leaves only 1.7 ns of the pixel's settling margin at slow, and cds alone has 5.0 ns at slow_cold, so neither was taken. The best figure stays that of the first attempt, 32.3 electrons (two-phase) and 34.0 electrons (static) at slow on the extracted core.

20 electrons is out of reach within 20 uA and the settling time. Even with every term but the input device removed, that device alone gives 29 electrons at slow. Its white terms would need about 2.5 times its gm at the same bandwidth, more than the whole pixel's current, and its flicker term about 2.5 times its area, which raises C_in by half and the white terms with it.
