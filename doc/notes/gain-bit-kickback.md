# Gain bit sample switch set the latch

The cycle testbench switched an empty frame to low gain when it followed a low-gain frame. The hold capacitor on GH (6 fF) still carried VDD from the previous frame, and when SH closed it shared its charge onto LG. LG was then held low only by the comparator's class-A sink of 0.5 uA, so it rose to about 1.6 V and M_FB latched.

LG is now buffered twice. The comparator drives M_FB from its internal decision node and LG through two inverters, and the readout samples a buffered copy of LG. The bump on LG fell to under 0.2 V and the cycle testbench reads every gain bit correctly at all four corners.

Figures are from the schematic, in runs of `signoff sim signoff/pixel.toml` with the cycle testbench at the corners named.
