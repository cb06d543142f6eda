# Baseline settling at the clamp's release

While CDSG clamps A, C_CDS loads OUT, and the CSA settles the reset pedestal p with a pole of about 110 ns (the baseline's noise-shaping pole). At typ an empty frame's OUT is 0.8205 V at 390 ns, when CDSG and BLINE fall, and 0.8328 V at 790 ns, so 12.3 mV of p (7.6%) is still settling when the baseline is stored. B follows it by 13 mV through the signal phase.

The residual is the same in every frame, so it cancels in the pedestal and in the gain. It does not cancel at the gain switch, because the pre-charge holds C_L at OUT's value when BLINE falls, 12.3 mV short of the level that the charge on C_H will give. A switch therefore leaves about C_L/(C_H + C_L) of the residual on OUT. This is seen as the low-gain frames' decoded offset of about -0.1 fC just above the switching point in the linearity testbench, within its 2% band, and it is part of the residual step in the pedestal testbench.

The model takes this pole from its csa run (tau_base, 106 ns at typ) and shows the same offset, -0.16 fC just above its switching point in `make model-transfer`.

It is not mended. A shorter baseline pole trades against the noise shaping, and the baseline cannot be longer within the frame table. It bears on the open pedestal-mismatch item.

Figures are from the extracted core at typ, in the cycle testbench of `signoff run signoff/pixel.toml` (the empty frames that follow 0.5, 10 and 21.9 fC) and its linearity testbench.
