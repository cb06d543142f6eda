# Pixel tile layout

The tile is drawn in `layout/pixel.tcl`. It reads the five block GDS files with `gds readonly true`, places them as subcells by coordinates and draws every wire, line, rail and the ring by coordinates in the top cell. The outline is 43.0 by 48.1 um with its lower-left corner at the origin, and this outline is the pitch: tiles abut at it. The area from `signoff run signoff/pixel_drawn.toml --only drc,lvs` is 2068.3 um^2. The same run reports zero DRC errors in the kit's KLayout deck and an LVS match of the whole tile against `pixel` in `cells/pixel.sp`.

## Floor plan

| Block | Orientation | Lower-left corner (um) | Occupies (um) |
|---|---|---|---|
| csa | mirrored in x | (5.60, 4.60) | x 5.6 to 24.4, y 4.6 to 15.3 |
| readout | mirrored in x | (16.25, 17.00) | x 16.25 to 30.15, y 17.0 to 25.8 |
| cds | mirrored in y | (5.60, 27.30) | x 5.6 to 28.25, y 27.3 to 45.7 |
| comparator | turned 90 degrees clockwise | (32.60, 4.60) | x 32.6 to 42.05, y 4.6 to 27.8 |
| precharge | as drawn | (27.80, 10.65) | x 27.8 to 30.3, y 10.65 to 13.55 |

The csa is mirrored so that C_H sits at x 17.7, right under the readout's C_inj, which the mirrored readout has in its lower-left corner. IN then rises straight up from C_H's bottom plate on Metal5 into the INJ stack of the readout. The readout sits against the cds: cds is turned upside down, so its B pin at the right edge comes 4.2 um above the readout's B pin, and B runs 7 um of Metal2 around the readout's upper right corner. Upside down, the cds's OUT plate (the bottom plate of C_CDS) reaches its lower edge at the left, and OUT rises on Metal5 from the csa's OUT stack at (6.5, 10.75) straight into it. The comparator stands on the right, under the right column lines, and takes OUT from the TopMetal1 plate of the cds's 86 fF capacitor, down on Metal5 to its INP at the top. The pre-charge switch sits right of C_L, 3.4 um clear of the csa's edge, and C_L's plate leaves on Metal5 to the right to a stack beside it.

The free area between the csa and the cds, left of the readout, carries the readout's phase stubs, the csa's bias stubs and the OUT riser. LG leaves the readout at its top, crosses to the free area, comes down and passes under the gap between csa and readout, then runs right above the pre-charge switch and down beside the comparator to the comparator's LG pin, which a short drop from the csa's LG pin joins below C_L.

## Lines

Row lines run on Metal3 along the bottom, left column lines on Metal2 up the left edge, and the three column lines that serve the comparator and the pre-charge switch on Metal4 over the comparator. Each line is a straight full-length track, so it sits at the same position on both edges, and each carries its port label in the top cell.

| Line | Direction | Layer | Position from the lower-left (um), on both edges |
|---|---|---|---|
| RST | horizontal | Metal3 | y 0.90 |
| BLINE | horizontal | Metal3 | y 1.40 |
| CDSG | horizontal | Metal3 | y 1.90 |
| SH | horizontal | Metal3 | y 2.40 |
| SEL | horizontal | Metal3 | y 2.90 |
| FORCE | horizontal | Metal3 | y 3.40 |
| TP | horizontal | Metal3 | y 3.90 |
| COL | vertical | Metal2 | x 1.00 |
| GCOL | vertical | Metal2 | x 1.50 |
| VREF | vertical | Metal2 | x 2.00 |
| VBP | vertical | Metal2 | x 2.50 |
| VCASP | vertical | Metal2 | x 3.00 |
| VCASN | vertical | Metal2 | x 3.50 |
| VBSF | vertical | Metal2 | x 4.00 |
| VOF | vertical | Metal2 | x 4.50 |
| VPRE | vertical | Metal4 | x 33.50 |
| VTHR | vertical | Metal4 | x 34.00 |
| VBN | vertical | Metal4 | x 34.50 |

Every line is 0.2 um wide. The row lines reach their pins through stubs: SEL, SH, TP and CDSG rise on Metal5 in the left channel and turn onto Metal3 into the readout's left edge (SEL, SH, TP) or over the cds's upper edge (CDSG); RST, SH, FORCE and BLINE rise on Metal4 over the comparator and turn onto Metal3 or Metal5 into the cds's right edge, the comparator's left edge and the pre-charge switch. RST reaches the csa and the comparator straight down on Metal2.

A VSS wall on Metal4 and Metal5 runs between the left channel and the blocks. The stubs of VOF, COL and LG that pass between the csa and the readout lie under a VSS Metal4 plate that joins the csa's shield to the readout's VSS plate, under the IN riser, and a VSS Metal3 bar closes the readout's Metal3 walls around the end of its INJ pin above them.

## Ring, rails and mesh

A VSS ring of 0.5 um on Metal1 to Metal5, 1.64 um on TopMetal1 and 2.4 um (sides) or 2.0 um (top and bottom) on TopMetal2 runs at the outline. It is open on Metal2 for the left column lines, on Metal3 for the row lines, on Metal4 for the right column lines, on TopMetal1 for the VDD rail and on TopMetal2 for the VDD rail. The lines of a group are at a pitch of 0.5 um, so the opening spans the group rather than each line. The ring's layers are joined by via stacks along all four sides.

VDD runs vertically on TopMetal2 (x 33.5 to 38.4, 4.9 um) and horizontally on TopMetal1 (y 3.3 to 5.2, 1.9 um), joined by a TopVia2. VSS runs vertically in the TopMetal2 ring sides, 2.4 um on each side, so 4.8 um between two abutted columns, and horizontally in the TopMetal1 ring top and bottom. Each block's VDD reaches the TopMetal2 rail through a Metal5 strap and a stack: the csa's inner Metal1 rail leaves at its right end and joins the pre-charge switch's rail on Metal2.

The column is fed from its foot, so the vertical rails carry the current and the drop at the farthest pixel of 48 is R_pixel x 13 uA x 48 x 49 / 2 = R_pixel x 15.29 mA, with R_pixel = R_sheet x 48.1 um / width. With the kit's typical TopMetal2 sheet resistance of 11 mOhm/sq (the `resist` line of metal7 in the kit's Magic extraction rules):

| Rail | Width per column (um) | R per pixel (Ohm) | Drop at 48 rows, typical (mV) | Drop at 15 mOhm/sq (mV) |
|---|---|---|---|---|
| VDD, TopMetal2 | 4.9 | 0.108 | 1.65 | 2.25 |
| VSS, TopMetal2 | 4.8 | 0.110 | 1.69 | 2.30 |

Both rails meet 2 mV at the typical sheet resistance. At the kit's largest value (15 mOhm/sq) TopMetal2 alone gives 2.3 mV. For VSS, the TopMetal1 ring sides (3.3 um per column at 21 mOhm/sq, tied to TopMetal2 three times per tile) bring it to about 1.5 mV. VDD has no such parallel path yet. The horizontal rails carry no current in a uniform array. Note that TopMetal2 wider than 5.0 um needs 5.0 um of space, which sets the 4.9 and 2.4 um widths.

## IN landing

IN reaches TopMetal2 through a TopVia2 on the readout's C_inj tab, which is widened to a 1.9 um TopMetal1 pad. The landing is a 2.0 x 2.0 um TopMetal2 pad at x 16.7 to 18.7, y 16.45 to 18.45, labelled IN. It has no passivation opening. It is kept below the Metal5 TP plate of C_inj, so that only IN lies under it, with the IN riser, VSS Metal5 walls and the VSS Metal4 plate below. A VSS TopMetal2 frame at 2.0 um surrounds it and joins the left ring side.

## Extracted couplings

From `signoff extract signoff/pixel_drawn.toml pixel` (extracted layout). The block figures are from the blocks' own extractions (`signoff extract signoff/csa.toml csa`, `signoff/readout.toml readout`, `signoff/cds.toml cds`), so the difference is what the tile adds.

| Node | Coupled to | Tile (fF) | Blocks alone (fF) | Added by the tile (fF) |
|---|---|---|---|---|
| IN | all | 11.249 | 9.332 (csa 7.602, readout INJ 1.730) | 1.917 |
| IN | OUT | 0.340 | 0.266 | 0.074 |
| IN | TP | 0.381 | 0.306 | 0.075 |
| IN | VOF | 0.069 | 0.051 | 0.018 |
| IN | LG | 0.034 | 0.025 | 0.008 |
| IN | VBP | 0.028 | 0.022 | 0.006 |
| IN | COL | 0.005 | 0 | 0.005 |
| IN | GCOL | 0 | 0 | 0 |
| B | all | 5.906 | 5.323 (cds 4.631, readout 0.692) | 0.583 |

The tile adds 1.9 fF to IN, within the 3 fF of wiring budgeted, which is about 0.3 e- at slow. B gains 0.58 fF against the cds's 2.8 fF of settling margin. The largest additions on IN are 74 aF to OUT, where the riser leaves C_H under the edge of the csa's OUT plate (about 2% of C_H), and 75 aF to TP near C_inj, which adds about 2.5% to the test pulse's charge. No row or column line adds more than 18 aF to IN (VOF, a static bias), and GCOL none.

## Failures met

| Check | Failure | Fix |
|---|---|---|
| DRC | Metal2, Metal3 and Metal4 width and area at the outline: the full-length lines were drawn with end caps beyond it | lines drawn as rectangles ending at the outline |
| DRC | Metal3 space between via pads and the next row at 0.45 um pitch | rows at 0.5 um pitch; the tracks between blocks spaced so that pads keep 0.21 um |
| DRC | M5.f, 0.6 um beside the cds's wide OUT plate | VSS wall moved to x 4.85 to 5.05 |
| DRC | TopMetal1 notches between ring via pads and the ring | pads inside the ring's width, TopVia2 off the top corner |
| LVS | a comparator device reached VSS only through the substrate: the Metal1 strap stopped 0.18 um short of the comparator's rail | strap extended into the rail |
| line table | the ring's openings, cut after the lines were drawn, also cut 0.5 um off the lines' ends, so 18 of 19 lines stopped short of the outline and abutted tiles would not have joined them (found by `layout/lines.py` for the datasheet) | the lines drawn again to the outline after the openings |
| extraction | two floating VSS ring pieces (Metal2 left side, Metal4 right side) split off by the line openings | via stacks on both ring sides |
| extraction | 47 aF from IN to LG, where the gap's lines passed under the end of the readout's INJ pin | VSS Metal3 bar closing the INJ walls, LG moved out of the landing's side |
| extraction, pedestal and INL | CLF coupled 72 aF to LG against 23 aF in the csa alone, where LG dropped past C_L to the csa's pin and where CLF's stack and stub faced LG; Magic couples facing edges out to 8 um unless a wire stands between. LG's rising edge put about 0.16 fC on CLF, which reached IN when the gain switch closed: the forced-switch step with pre-charging rose from 1.0 to 9.1 mV at typ (23.7 dB), and the constant low-gain offset took lg_inl to 1.66% at typ and lg_range to 24.3 fC | LG routed away from C_L, VSS Metal3 walls around the pre-charge switch and CLF's stack, VSS Metal4 over LG's remaining drop: CLF to LG is 30 aF, the step 3.0 mV (33.0 dB) and lg_inl 0.85% at typ |

## Limits of this version

The comparator is placed as built (outline 23.2 x 9.45 um, INP at (0.10, 5.12), RST (22.90, 0.20), VTHR (4.93, 0.10), FORCE (7.60, 0.10), VBN (13.50, 0.10), LG (20.615, 0.10), VDD rail at y 8.35 to 8.75, VSS rail from y 0.45). If its pins move, the stubs at tile y 20.2, 22.87, 14.3, 7.185 and the INP stack at x 37.72 move with them.

The pitch is not yet the smallest. The separate channels for the left column lines (5 um) and the row lines (4 um), the gaps of 1.7 and 1.5 um above and below the readout, and the comparator's column of its own set it. The lines inside each group have no VSS between them.
