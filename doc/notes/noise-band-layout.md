# Noise band in the drawn layouts

The 86 fF that sets the high-gain noise bandwidth has moved from csa to cds. In cds, its bottom plate (BAND) floats during the baseline, which takes the capacitor off OUT.

In csa, the capacitor's Metal5 bottom plate had tied the VSS Metal4 shield under C_L and C_H to the substrate rail. It had also screened M1's gates and the reset switch from the OUT TopMetal1 plate. The shield now has its own via stack down to the rail. It also extends under the OUT plate, over M1's gates and the reset switch. A second VSS Metal5 strip is placed to the right of C_H's bottom plate, to match the one between C_L and C_H. Without the strip and the extension, IN coupled 0.33 fF to OUT, against 0.28 fF before the change. With them the coupling is 0.27 fF, and the outline stays at 18.78 by 10.70 um.

In cds, TopMetal1 needs 1.64 um of spacing. Each top-plate net (A, B and OUT) therefore gets its TopVia1 where no other top plate is near:

- A comes down at the lower left corner of C_CDS, beside the clamp.
- OUT is taken from the 86 fF's top plate to a finger of C_CDS's bottom plate, below C_CDS.
- B lands to the right of C_B, and this landing sets the cell's width.

The 86 fF is placed below C_B, 1.3 um to the right of C_CDS's plate. BAND couples 0.01 fF to A. The only phase line that couples to A is CDSG, at the clamp (0.03 fF, as before). The outline is 22.55 by 18.40 um (415 um^2), against 27.42 by 17.42 um (478 um^2) before.

cds_settling_drawn is 195.0 ns at slow_cold, against 188.4 ns on the schematic and a limit of 200 ns. Most of the difference comes from the 7.3 fF of wiring on OUT, which the CSA's output resistance drives, and most of that wiring is C_CDS's bottom plate. Widening the gap between the plates of C_CDS and C_B from 0.3 to 0.6 um gained 1.3 ns. A further 0.7 um gained only 0.8 ns, so the gap was left at 0.6 um.

Figures are from `signoff run signoff/cds.toml` and `signoff run signoff/csa.toml`. The schematic figure is from `signoff sim signoff/cds.toml cds_settle --schematic`. Couplings are from Magic's extraction of each layout, and the earlier csa was extracted by ext2spice outside signoff.
