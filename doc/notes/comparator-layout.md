# Comparator layout

The comparator is drawn by `layout/comparator.tcl` from the kit's Magic generators at the schematic's sizes. The NMOS sit in two rows above the VSS rail: the bias devices (MTAIL, MSINK, MFBS) with the latch devices (MFORCE, MFB, MCLR) between them, and above these the input pair and the NMOS of the LG buffer and the reset inverter. The mirror load and the buffers' PMOS sit in one NWell under the VDD rail, with MOUT and MRST in a second PMOS row above the load. The outline is 23.08 by 9.35 um (215.8 um^2, the area from LVS in `signoff run signoff/comparator.toml`), including the thick-oxide layer that reaches 0.04 um beyond both side edges.

| Port | Layer | Centre (um) | Edge |
|---|---|---|---|
| INP | Metal3 | 0.10, 5.12 | left |
| VTHR | Metal2 | 4.93, 0.10 | bottom |
| FORCE | Metal2 | 7.60, 0.10 | bottom |
| VBN | Metal2 | 13.50, 0.10 | bottom |
| LG | Metal2 | 20.62, 0.10 | bottom |
| RST | Metal3 | 22.90, 0.20 | right |
| VDD | Metal1 and Metal2 | rail, 8.35 to 8.75 | top |
| VSS | Metal1 (Metal2 from 0.2 to 4.5) | rail, 0.45 to 0.85 | bottom |

## Matching

The input pair (MINP and MTHR, 2/2 um each) is one diffusion of four 1 um fingers in the order B A A B, with MINP in the middle, so the pair is common-centroid along the row. The mirror load (MLOAD1 and MLOAD2, 1/2 um each) is drawn the same way directly above it, as four 0.5 um fingers with MLOAD2 in the middle and one contact bar over all four gates. Each array has a dummy of its own finger size at both ends, on its own diffusion 0.51 um beyond the outer column. Metal1 shorts each dummy's gate, source and drain, and ties them to VSS for the pair and to VDD for the load. LVS drops the four dummies: Magic extracts 26 devices, and netgen compares 18 after the fingers are merged.

## The drive node

While INP is well below V_THR the mirror sources the whole tail current into drive, which therefore rests at VDD. It must fall about 0.9 V before MOUT overcomes MSINK, and for a slow input it falls only as fast as the small difference of the pair's currents discharges it. Each fF of wiring on drive delays such a decision by 4 to 5 ns. This was measured by removing drive's capacitors from the extracted netlist in scratch runs of the testbench's decks, which are not kept.

drive is therefore the middle column of both arrays, where two fingers share one contact column, and every device on it is placed at that column. MFORCE and MFB sit directly below the pair with their drains joined on Metal1, and one Metal2 line runs from them through the pair's column to the load's. MOUT's gate contact is directly above the load's column. MRST has its gate contact on top, so its drain reaches MOUT's gate contact on Metal1 underneath it, and its source reaches the VDD rail on Metal2. No bias or tail line crosses drive on Metal1. The tail joins the pair's columns 1 and 3 on Metal3, and MTAIL's VBN reaches MSINK's on Metal3 below MFORCE and MFB, where drive does not reach. The extraction (`signoff extract signoff/comparator.toml comparator`) gives drive 1.30 fF of wiring, of which 0.38 fF is to VDD in the upper PMOS row, 0.23 fF to INP and 0.20 fF to the diode node. The whole cell has 32.6 fF of wiring.

## Latch testbench

cmp_latch runs the extracted comparator alone. VBN and VTHR come from `benches/fixture.sp`, whose V_PRE replica is a csa, so the configuration lists csa as a cell. The phases come from `benches/phases.sp`. INP is driven as the csa's OUT is: from a source at V_PRE + 0.2 V (the reset pedestal) through a p+ poly resistor of about 200 kOhm (0.4/370 um, as in `benches/cds_settle.sp`), and loaded by the cds input (C_CDS onto A with the clamp and SF1, and the noise band on VSS) and the wire estimate. LG is loaded by the csa's gain switch and its inverter, the readout's LG buffer input and the wire estimate.

The first deck has five frames: power-up with the latch node forced high by an initial condition, a 1.0 V step, an empty frame, FORCE from 500 to 900 ns, and an empty frame. Two searches then bisect on the drive with the cycle testbench's procedure, one on the height of a step with a 2 ns edge at 410 ns (the pixel's exponential approach through the resistor), and one on the slope of a ramp from 410 ns up to 1.2 V above the pedestal. Each search stops when the frames whose latch node moves between 480 and 510 ns are at most 1 ns apart and the last decision is found to 50 uV or 2 mV/us.

Every frame is judged on LG. An error is LG above 10% of VDD at the end of reset, LG between 10% and 90% of VDD at the end of the frame, LG that leaves rest and does not reach 90% and stay there until reset, INP crossing V_THR at or before 470 ns with LG low at the end of the frame, FORCE with LG low, and LG leaving rest with neither a crossing nor FORCE. A search that is not closed in 24 rounds counts one error. The deck's steps are at most 2 ns, which moves the latch by at most 0.1 ns against 1 ns steps and saves a third of the time.

| Corner | Step frames, latch moves (ns) | Ramp frames, latch moves (ns) | Last step crossing that sets LG, first that leaves it low (ns) | Same on the schematic (ns) |
|---|---|---|---|---|
| typ | 36, 480.6 to 503.9 | 38, 480.6 to 506.0 | 470.73, 471.04 | 471.59, 471.91 |
| slow | 37, 480.3 to 504.9 | 40, 480.3 to 507.0 | 471.34, 471.76 | 471.98, 472.44 |
| slow_cold | 36, 480.1 to 504.6 | 40, 480.5 to 506.0 | 472.84, 473.39 | 473.15, 473.65 |
| fast | 38, 480.1 to 504.1 | 39, 480.3 to 505.6 | 470.14, 470.56 | 470.94, 471.40 |

Every frame ended with LG within 1 nV of a rail, and every corner gave zero errors. The drawn figures are from `signoff run signoff/comparator.toml -j 2`, which took 349 s (the testbench about 3 minutes a corner). The schematic column is from `signoff sim signoff/comparator.toml cmp_latch --schematic` at each corner. For ramps the last crossing that sets LG is near 486 ns, because the overdrive grows linearly.

The row is met, but with little to spare. A step whose INP crosses V_THR after about 470.3 ns at fast loses its decision when V_THR is raised, against the 470 ns that the row allows, so the drawn comparator keeps about 0.4 ns of margin at fast and 0.9 ns at typ. The schematic keeps 1.2 ns at fast. The layout costs 0.3 to 0.9 ns depending on the corner, and any further capacitance on drive, such as a tile wire, costs the same 4 to 5 ns per fF.

## Failures met

- The first layout had the pair and load as A B B A, with drive on the outer columns joined on Metal3 over the load, and the latch devices in a block at the right. drive had 3.9 fF of wiring, and at typ 12 step frames whose INP crossed V_THR at 464.5 to 466.8 ns left LG low. Moving drive to the middle column and its devices next to it gave 1.8 fF. Removing the Metal1 bias and tail crossings and joining MRST on Metal1 then gave 1.30 fF.
- HV NMOS diffusion must be 0.62 um from the NWell, which must enclose HV PMOS diffusion by 0.62 um (NW.d1, NW.e1), so the NMOS and PMOS diffusions are 1.24 um apart.
- The thick-oxide layer bridges gaps under 0.86 um. With MCLR below MFB's corner the bridge left a sliver 0.1 um wide (TGO.f), so MCLR sits beside MFB at the same height.
- MFORCE's gate poly first reached the pair's gate poly, which shorted FORCE to INP in LVS. The poly of the raised devices now stops 0.18 um below the pair's.
- ngspice misread PWL sources on lines near 1 kB (it reported too many parameters for the replica csa), so the testbench writes its sources on continuation lines.
