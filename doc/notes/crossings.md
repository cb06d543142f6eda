# Crossings of the ranges

The specification's ranges allow four crossings that the configuration's corners do not hold: slow transistors at 3.6 V and -20 C, fast transistors at 3.0 V and 60 C, slow transistors with bcs passives at 3.0 V and 60 C, and fast transistors with wcs passives at 3.6 V and -20 C. `signoff/crossings/pixel.toml` adds them as corners to the pixel's configuration, and `make crossings` runs every pixel testbench there once, outside CI, with csa and cds extracted. Every row of the specification was met at every crossing.

| Row | ss, 3.6 V, -20 C | ff, 3.0 V, 60 C | ss with bcs, 3.0 V, 60 C | ff with wcs, 3.6 V, -20 C |
|---|---|---|---|---|
| cycle errors | 0 | 0 | 0 | 0 |
| supply current (uA) | 17.0 | 17.3 | 17.1 | 17.3 |
| hg_gain (mV/fC) | 188.1 | 219.3 | 218.3 | 189.2 |
| hg_enc (electrons) | 30.7 | 35.6 | 34.7 | 30.7 |
| lg_range (fC) | 33.2 | 29.0 | 26.9 | 30.4 |
| lg_inl (% of 21.9 fC) | 0.86 | 0.90 | 0.64 | 0.95 |
| pedestal_step (dB) | 32.3 | 28.6 | 28.9 | 31.1 |
| cds_settling (ns) | 173.3 | 175.8 | 172.0 | 173.3 |
| csa_stability (degrees) | 85.1 | 85.6 | 85.5 | 84.9 |
| switching point, swpt (fC) | 2.51 | 2.13 | 2.22 | 2.40 |
| race frames, worst decoded error (fC) | 35, 0.07 | 35, 0.10 | 37, 0.09 | 39, 0.09 |
| frame memory (electrons) | 0.5 | 0.8 | 1.0 | 1.0 |

The tightest case is lg_range with slow transistors and bcs passives. The smaller MIM capacitors there give the largest low-gain swing (45.2 mV/fC at COL against 38 with wcs passives), so the output leaves the band soonest. The range ends at 26.9 fC on the extracted core, where the review of the first schematic pixel found 24 fC, and 21.9 fC is needed.

Figures are from `make crossings` (`signoff sim signoff/crossings/pixel.toml` with every testbench at the four crossings, no mismatch).

These runs were made on the core before the noise band moved into cds and C_CDS fell to 150 fF. They have not been run again since, so their figures stand for the earlier core only.
