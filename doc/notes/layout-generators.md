# Kit device generators in Magic

Three traps of the kit's Magic generators cost DRC runs while the core was drawn.

- The cap_cmim generator puts the top contact 0.2 um inside the MIM, which leaves no room for a TopVia1 on the 1.5 um C_H (MIM.h). C_H is drawn with `cap_surround 0`, so the contact covers the whole MIM and one via fits.
- On 0.3 um hv transistors a via on the gate and one on the drain break the Metal1 spacing. The cds leaves the gate via off and takes the gate out in Metal1, and pads the terminals to the Metal1 and Metal2 minimum areas. Removing the gate contact instead gave hv FET-to-tap spacing errors. The joined-gates option of two-finger devices broke the Metal2 spacing, so single fingers are used.
- Via4 must stay 0.81 um from a MIM, so C_B's bottom plate is reached through a Metal5 tab outside it, and TopVia1 cannot land on the OUT plate of C_CDS, so A comes down through a TopMetal1 tab beside it (1.9 um more cell height).

Figures are from `signoff run signoff/csa.toml` and `signoff run signoff/cds.toml` on the drawn blocks.
