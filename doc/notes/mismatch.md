# Mismatch runs at slow

The specification holds the switching-point spread over 30 fixed-seed mismatch samples at slow, and CI runs that row. The pedestal and cycle testbenches were also run once over the same samples, outside CI, with `make mc` (`signoff sim signoff/pixel.toml swpt pedestal cycle --corner slow --samples 30`), csa and cds extracted. In that run one cycle sample stopped with a time-step failure, as two more had in an earlier run with a 2 ns step limit (see the note on time steps), so the cycle testbench was run again over the 30 samples after the fix (`signoff sim signoff/pixel.toml cycle --corner slow --samples 30`), and its row below is from that second run.

| Testbench | Result over 30 samples |
|---|---|
| swpt | 2.632 to 2.772 fC, sigma/mean 0.011 |
| pedestal | 18.6 to 40.5 dB; 4 samples below 20 dB (18.6, 18.7, 19.1 and 19.7 dB) |
| cycle | 0 errors in every sample; 37 to 40 race frames a sample, worst decoded error 0.22 fC; frame memory at most 1.2 electrons; switching point of a 2 ns charge 2.97 to 3.13 fC |

The pedestal misses are listed on the pending list. In the worst sample (15) the pixel's input level sits 6.2 mV below the replica's V_PRE, and the forced step carries (C_L + C_P)/(C_H + C_L) of that difference, about 5 mV at OUT, on top of the 3.7 mV residual of the switches. The offset comes from the input devices of the pixel and of the column replica, so it is a property of the replica scheme that the architecture chose to follow V_IN over the corners. A lower residual of the switches, a larger input device in both, or a per-pixel trim of V_PRE would each reduce it. None was tried here.

These runs were made on the core before the noise band moved into cds and C_CDS fell to 150 fF. They have not been run again since, so their figures stand for the earlier core only.

## On the extracted tile

The pedestal and switching-point testbenches were run again over the same 30 samples at slow on the whole extracted tile, with `signoff sim signoff/pixel.toml pedestal swpt --corner slow --samples 30` (5.4 minutes on 8 cores). The cycle testbench was not run over mismatch on the tile.

| Testbench | Result over 30 samples |
|---|---|
| swpt | 2.586 to 2.792 fC, sigma 0.046 fC, sigma/mean 0.017 |
| pedestal | 22.9 to 39.8 dB (sigma 4.5 dB); step with pre-charging 0.91 to 7.26 mV, disabled 88.8 to 104.0 mV; no sample below 20 dB |

The nominal step at slow is 1.36 mV (36.9 dB) on the tile, against 2.8 mV on the earlier core, so the same spread of the pixel's input level against the replica's V_PRE leaves every sample above 20 dB. No device was resized for it. The datasheet's mismatch table still gives the earlier core's `make mc`.
