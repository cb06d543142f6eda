# High-gain ENC above 40 electrons

The first CSA (8/0.6 um input at 7 uA, 2/2 um load) gave 47 to 52 electrons at typical. The closed-loop bandwidth of the high-gain CSA with the CDS released was about 14 MHz, much more than the 410 ns CDS interval needs. The input device's thermal and induced gate noise made up most of the total, and the load added 20 electrons.

Three changes brought it to 31 to 36 electrons over the corners: 86 fF from OUT to VSS sets the noise bandwidth near 5 MHz, the input current rose to 8.5 uA, and the load became 1/6 um, which lowers its transconductance. The added capacitor slows the high-gain settling, which is now the slowest settle case (186 ns at the slow corner against 200 ns). The noise and settling rows trade against each other through this one capacitor.

Figures are from the schematic, in runs of `signoff sim signoff/pixel.toml` with the noise and settle testbenches at the corners named.

The 86 fF has since moved into cds as the noise band, which loads OUT in reset and in the signal phase and floats through the baseline, so that the reset step settles before the clamp opens (see the note on baseline settling).
