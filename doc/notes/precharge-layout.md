# Pre-charge switch layout

The pre-charge switch is a single sg13_hv_nmos (MSW, 0.15/0.45 um) from the kit's Magic generator, drawn by `layout/precharge.tcl`. 0.15 um is the minimum width of both the generator and the rules (Act.a), so the schematic's size is drawn as it is. The generator widens the channel into a dog-bone under the source and drain contacts, which sit 0.445 um from the gate's centre. The gate contact is on the VSS side. BLINE is taken from it on Metal2 to the right edge, below VPRE, and CLF leaves the drain on Metal2 at the left edge, so that no pad of the phase line lies next to CLF's.

A substrate-tie rail on VSS runs along the bottom edge and a VDD rail along the top, each on Metal1 and Metal2. No device in the cell uses VDD, and the rail only carries it across the cell. The outline is 2.48 by 2.93 um (7.27 um^2, the area from LVS in `signoff run signoff/precharge.toml`), including the thick-oxide layer that reaches 0.23 um below the VSS rail.

| Port | Layer | Centre (um) | Edge |
|---|---|---|---|
| CLF | Metal2 | 0.10, 1.65 | left |
| VPRE | Metal2 | 2.30, 1.65 | right |
| BLINE | Metal2 | 2.30, 0.90 | right |
| VDD | Metal2 (and Metal1) | 1.20, 2.50 | top rail |
| VSS | Metal2 (and Metal1) | 1.20, 0.20 | bottom rail |

The extraction gives CLF 0.28 fF of wiring: 0.11 fF to VSS, 0.10 fF to VDD, 0.06 fF to VPRE and 8 aF to BLINE. The switch's drain junction is in the device model.

## Forced-switch step

pedestal_step_drawn is measured by the pc_step testbench (`benches/pc_step.sp`, `scripts/pc_step.tcl`) on the extracted csa and pre-charge switch alone. It follows the pedestal testbench. Two csa and switch pairs share the fixture, its V_PRE replica and the frame phases, with BLINE falling at 390 ns in one pair and at the end of reset in the other. Each LG is driven at 500 ns through an inverter of the comparator's output-stage size (0.6/0.45 um) from a 1 ns edge behind 1 kOhm, and is released 5 ns into the next frame's reset. OUT carries the next stages of the csa_loop testbench, with the clamp and the noise band driven by the phases, and IN carries 70 fF and no charge. Frames 2 and 3 are forced. OUT is averaged from 760 to 790 ns in each frame, and each forced frame's step is taken against the mean of frames 1 and 4. The script fails when LG is in the wrong state, when a disabled step is below 10 mV, or when a forced level moved by more than 2% of the smallest disabled step in the 60 ns before its window.

| Corner | Running steps (mV) | Disabled steps (mV) | Suppression (dB) | Schematic (dB) |
|---|---|---|---|---|
| typ | +0.37, +0.30 | -162.9, -164.1 | 52.8 | 40.9 |
| slow | +1.82, +1.29 | -118.0, -119.0 | 36.2 | 32.3 |
| slow_cold | +1.52, +1.52 | -115.4, -116.2 | 37.6 | 31.9 |
| fast | -2.00, -1.59 | -214.2, -215.6 | 40.6 | 40.6 |

The steps and the extracted suppression are from `signoff run signoff/precharge.toml`, which took 67 s with two cores. The schematic column is from `signoff sim signoff/precharge.toml pc_step --schematic` at each corner, with csa and the switch both as schematics.

## Failures met

DRC and LVS passed as first drawn. In the testbench, the first copy of the next stages held the noise band's reset switch off, as csa_loop does with RST low throughout. BAND then floated through reset and carried a forced frame's low OUT into the next baseline, and in the disabled pair OUT dipped by about 90 mV when the clamp opened after each forced frame. The dip had mostly recovered by 500 ns, but it was a testbench artefact, and the band's reset switch now takes RST as it does in cds.
