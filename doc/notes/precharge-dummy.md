# Half-width dummy over-cancelled the pre-charge switch

The first pre-charge switch (1.0/0.45 um) had a half-width dummy on CLF driven by an inverted BLINE. It left +0.7 to +1.6 fC on CLF, and the forced-switch step was 9 dB below the disabled step against the 20 dB required. BLINE falls in 1 ns, which is slow against the switch's time constant of about 0.1 ns, so most of the channel charge drains to the low-impedance VPRE line. The dummy turns on only after the switch is off and takes its whole channel charge from CLF, so it removes about twice what the switch leaves. No single dummy width cancels at both 3.0 V and 3.6 V.

The pre-charge switch is now a minimum device (0.15/0.45 um) with no dummy, so its residual charge is about 0.1 fC. The gain switch keeps its two half-width dummies, because CLF and IN are joined once it closes and the whole channel charge then cancels whichever way it splits. The pedestal step is now 36 to 46 dB below the disabled step over the four corners.

The charges on CLF are from a scratch testbench of the block alone (CLF on 19 fF, VPRE through 1 kOhm), which is not kept. The dB figures are from the schematic, in runs of `signoff sim signoff/pixel.toml` with the pedestal testbench at the four corners.
