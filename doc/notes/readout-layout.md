# Readout layout

The readout is drawn in `layout/readout.tcl` from the kit's device generators, placed and wired by coordinates in the manner of csa. The cell is 13.90 by 8.80 um with its lower-left corner at the origin, and its area from the extraction is 122.32 um^2.

## Floor plan

The PMOS devices stand in one NWell along the bottom edge, over the VDD tie rail. Each inverter's NMOS is placed above its PMOS with the gate contacts facing, so that the gate is one Metal1 strap and the outputs join sideways at the level of the diffusions. From left to right the cell contains the follower SF2 (M1) with the S2 preset M3 under it on the same contact columns, the select switch M2, the SH inverter, the S/H gate M4 and M5, the LG buffer and the LG inverter. The GCOL pull-down (M8 over M9) stands above the LG inverter. The substrate tie and the VSS rail run along the top edge.

B enters on Metal2 at the left edge, 1.2 um below the top, and lands directly on M1's gate. A VSS finger on Metal1 and Metal2 lies between B and the SEL contact of M2. COL leaves M2's source on Metal2 for the bottom edge.

The 6 fF hold capacitor C1 is placed over the gain-bit logic. Its Metal5 plate is on VSS and tied to the rail above, and GH comes down from the top plate through a TopMetal1 tab beside the S/H gate. The 3 fF injection capacitor C2 is placed in the bottom right corner, away from B, LG, GH and the phase contacts. TP is on its Metal5 plate and leaves on Metal3 at the right edge. INJ comes from the top plate through a TopMetal1 tab to Metal3 at the bottom edge. INJ has VSS under it on Metal1 and Metal2, VSS Metal3 on both sides and above, and a VSS Metal4 plate around its via stack. The same Metal4 plate covers the gain-bit logic and the LG, SH and SEL wires beside C2. VSS reaches the corner through a Metal2 strap down the right edge, which also makes VSS reachable on Metal2.

No devices in the readout are matched. M1 is drawn as one 4 um finger, as in the schematic.

## Ports

| Port | Layer | Edge | Label at (um) |
|---|---|---|---|
| B | Metal2 | left | (0.10, 7.57) |
| LG | Metal2 | top | (10.50, 8.70) |
| SH | Metal3 | right | (13.80, 5.30) |
| SEL | Metal3 | right | (13.80, 6.57) |
| COL | Metal2 | bottom | (3.115, 0.10) |
| GCOL | Metal2 | top | (9.285, 8.70) |
| TP | Metal3 | right | (13.80, 2.70) |
| INJ | Metal3 | bottom | (12.45, 0.10) |
| VDD | Metal1 rail, y 0.57 to 0.97, with Metal2 over it from x 0.1 to 2.5 | bottom | (5.00, 0.60) |
| VSS | Metal1 rail, y 8.15 to 8.55, with a Metal2 strap at the right edge | top | (5.00, 8.20) |

In the tile, readout abuts the right edge of cds, with its B pin level with the B pin of cds.

## Extracted couplings

The extraction holds 17.6 fF of wiring. The couplings of the two sensitive nodes are listed below.

| Node | Coupled to | Capacitance (fF) |
|---|---|---|
| INJ | VSS | 1.403 |
| INJ | TP, beyond the MIM device | 0.306 |
| INJ | VDD | 0.019 |
| INJ | GH | 0.003 |
| B | VSS | 0.480 |
| B | VDD | 0.110 |
| B | S2 | 0.076 |
| B | SHB | 0.011 |
| B | GH, COL, SEL, SH | 0.006, 0.005, 0.003, 0.002 |

INJ couples to no other node. The 1.4 fF to VSS is added to C_in in the pixel. The TopMetal1 plate of C_inj overhangs its 1.37 um MIM over the TP plate (TopMetal1 is at least 1.64 um wide), so the test pulse injects about 10% more than C_inj VDD. The largest coupling onto GH is SH at 0.29 fF. Together with SHB it moves the held gain bit by +23 mV when it is high and by -47 mV when it is low as SH opens, which leaves the pull-down clearly on or off.

## Column settling

The col_settle testbench (`benches/col_settle.sp`, measured by `scripts/col_settle.tcl`) runs the readout alone into the `column` subcircuit of `benches/phases.sp`, 1 pF with the 5 uA sink, with the phases of the same file through 1 kOhm with 1 ns edges. B is held on a 100 fF cap_cmim behind a CMOS switch of the size of the S/H in cds, which takes a level source while SH is closed. B alternates between 1.0 V (its rest at fast) and 2.4 V (the top of its range at slow_cold) in frames 1 to 4. LG comes from a kit inverter of the size of the comparator's output stage and is set in frames 1 and 4, so that GCOL is pulled down during two of the four reads.

The time runs from the start of the SEL edge, 870 ns into the frame, until COL last leaves a band of 0.5% of its step around its level at 949 ns, just before SEL falls. The script fails when SEL does not cross half the supply within 3 ns of its edge, when COL rises by less than 50 mV, when COL has not been inside its band for the last 5 ns before SEL falls, or when a wave is missing.

| Corner | B at 1.0 V, extracted (ns) | B at 2.4 V, extracted (ns) | Worst, schematic (ns) |
|---|---|---|---|
| typ | 45.03 | 34.98 | 45.37 |
| slow | 50.46 | 41.44 | 50.70 |
| slow_cold | 41.66 | 32.40 | 41.90 |
| fast | 37.95 | 28.46 | 38.38 |

The limit is 70 ns. The bottom of B's range is the slowest case at every corner, and the gain bit moves no case by more than 0.01 ns. The extracted block settles 0.2 to 0.4 ns sooner than the schematic.

## Failures met

- LVS found both MIM top plates open. TopVia1 had been drawn at its 0.42 um cut, but Magic makes a cut only in the 0.62 um contact area that includes the Metal5 enclosure, so the via is now drawn at 0.62 um, as in csa.
- NW.e1: the VDD tie lay 0.4 um inside the NWell, and a thick-oxide tie needs 0.62 um. The tie rail was moved up to 0.62 um from the cell's edge.
- TGO.e: the ThickGateOx of the select switch met that of the SH inverter's NMOS at a corner 0.43 um away, a notch that Magic does not close between device cells. M2 was lowered to line up with M1, so that the two oxide regions face each other and are merged.
- Gat.b: the poly ends of the pull-down pair were 0.12 um apart. M8 was raised by 0.1 um.
- M3.b and M4.b: the VSS bar above the INJ stack was 0.195 um from its pads. The bar was moved up.
- After the first clean run INJ coupled 4 to 5 aF each to LG, SH, LG_N, SHB and GH, because Magic extracts TopMetal1 fringe out to 8 um. The VSS Metal4 plate over the gain-bit logic and over the wires beside C2 removed all of these except GH (2.7 aF), whose top plate lies in TopMetal1 above the shield like that of INJ.

Extracted figures are from `signoff run signoff/readout.toml`, which ended SIGNOFF PASS with zero DRC errors and an LVS match. Schematic figures are from `signoff sim signoff/readout.toml col_settle --schematic` at each corner. The steps of GH are from the extracted typ deck of `signoff sim signoff/readout.toml col_settle --corner typ`, run again by hand in ngspice with GH saved.
