# laurel-frontend

laurel-frontend is the pixel front end of an integrating soft X-ray imager read at the 1 MHz pulse rate of a free-electron laser. A charge-sensitive amplifier integrates the sensor charge on a small feedback capacitor C_H, and a latching comparator adds C_L when the output crosses a threshold, so one frame covers single photons and 21.9 fC (500 keV). The far plate of C_L is held at V_PRE while the CDS stage stores the baseline (correlated pre-charging), so the gain switch leaves no pedestal step. A CDS stage, a sample-and-hold and a source-follower column driver follow, and the gain bit is held with the value.

The design carries the published 150 nm pixel ("Design of ePixM, a fully-depleted monolithic CMOS active pixel sensor for soft X-ray experiments at LCLS-II", sections 4 and 5) into IHP SG13G2 on sg13_hv devices at 3.0 to 3.6 V and -20 to 60 C. The 1.2 V devices cannot hold the low-gain swing, so the analog runs on the 3.3 V devices. SG13G2 has no high-resistivity substrate, so the sensor diode is a testbench model of 70 fF with a charge source.

```
            C_H                 C_L        precharge
        +--||--+          +----||----+--/ BLINE --- VPRE
        |      |          |          |
 IN ----+-[csa]+---- OUT -+  CLF ----+--/ LG (gain switch, in csa)
 70 fF  |  RST-/          |
 + Q    |                 +--[comparator]-- LG --/ SH -- GH --> GCOL
        |                 |     VTHR, RST, FORCE
 INJ ---+ (C_inj)         |
                          +--||-- A --[SF1]--/ SH --+-- B --[SF2]--/ SEL -- COL (1 pF, sink)
                            C_CDS  |                |
                            CDSG -/ VREF           C_B
```

## Results

Every row below comes from CI's `make check` on a clean clone: `signoff run` on each configuration in `signoff/` at typ (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 60 C), slow_cold (ss, 3.0 V, -20 C) and fast (ff, 3.6 V, -20 C), with wcs passives at slow and bcs at fast. The pixel's rows simulate the extraction of the whole drawn tile (capacitance only), which holds the five blocks and every wire between them; signoff labels them met on the extracted layout. Noise is an estimate from .noise weighted by the CDS function, because ngspice has no periodic noise analysis. Every configuration ends `SIGNOFF PASS`.

| Row | Limit | typ | Worst (corner) | Status | Source |
|---|---|---|---|---|---|
| pixel_cycle_typ, pixel_cycle (errors) | 0 | 0 | 0 at every corner | met | extracted tile |
| supply_current (uA, SEL window) | at most 20 | 17.24 | typ only | met | extracted tile |
| hg_gain (mV/fC at COL) | 140 to 230 | 196.4 | 216.4 (fast); 179.5 at slow | met | extracted tile |
| hg_enc (e-, two-phase estimate) | at most 40 | 31.3 | 32.8 (slow) | met | extracted tile |
| lg_range (fC) | at least 21.9 | 34.9 | 32.1 (slow) | met | extracted tile |
| lg_inl (% of 21.9 fC) | at most 2 | 0.85 | 1.06 (fast) | met | extracted tile |
| pedestal_step (dB) | at least 20 | 33.0 | 29.9 (fast) | met | extracted tile |
| switching_spread (sigma/mean, 30 samples) | at most 0.05 | slow only | 0.017 (slow) | met | extracted tile |
| cds_settling (ns) | at most 200 | slow corners only | 181.0 (slow) | met | extracted tile |
| csa_stability (deg) | at least 45 | 80.2 | 79.3 (fast) | met | extracted tile |
| model_agreement (%) | at most 3 | 0.35 | 0.91 (fast) | met | model against extracted tile |
| seq_bench, seq_reset (failures, unknown outputs) | 0 | no corner | 0 | met | sequencer RTL, Icarus |
| seq_routed (violations) | 0 | no corner | 0 | met | routed sequencer, stock flow |
| seq_slack (ns) | at least 0 | no corner | 0.142 (hold, fast Liberty corner) | met | routed sequencer, stock flow |
| hg_enc_stretch (e-) | at most 20 | 31.3 | 32.8 (slow) | missed, stretch | extracted tile |
| lg_enc_stretch (e-) | at most 150 | 96.2 | 101.8 (slow) | met, stretch | extracted tile |
| csa_loop_drawn (deg) | at least 45 | 89.8 | 89.4 (fast) | met | extracted csa |
| cds_settling_drawn (ns) | at most 200 | slow corners only | 199.2 (slow_cold) | met | extracted cds |
| comparator_latch_drawn (errors) | 0 | 0 | 0 at every corner | met | extracted comparator |
| pedestal_step_drawn (dB) | at least 20 | 35.8 | 31.1 (fast) | met | extracted precharge and csa |
| column_settling_drawn (ns) | at most 70 | 45.1 | 50.5 (slow) | met | extracted readout |
| hg_gain_drawn (mV/fC) | 140 to 230 | 196.4 | 216.4 (fast) | met | extracted tile |

The four planted faults are caught in the same run: the pre-charge switch on the wrong plate of C_L, in the netlist and the tile alike, fails pedestal_step (-2.0 dB at slow_cold), OUT routed along IN in the csa layout fails hg_gain on the tile (129.1 mV/fC at slow), SF1's current source biased from VBP fails model_agreement (51.5% at slow), and BLINE falling at clock 45 fails seq_bench.

Over the same 30 mismatch samples at slow, run outside CI, the forced-switch step stays between 22.9 and 39.8 dB on the extracted tile (`doc/notes/mismatch.md`).

What is not met stands in `signoff/pending`, which `make check` prints: the missed stretch row, the empty frame after an over-range frame (5.0 to 20.4 e- against 1 e-), the overflow device's leakage at the fast and hot crossing, the readout's PD node dipping below ground, and the work of the column and the integrator's datasheet. `doc/datasheet.md` has every table behind these rows.

## Getting started

The project needs `signoff`, the sign-off tool installed on these machines, with ngspice, xschem, Magic, netgen, KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `FLOW_HOME`, tclsh with tcllib, gnuplot and the IHP SG13G2 kit under `PDK_ROOT`. `.ci/run` installs tcllib and gnuplot from Debian's packages where they are missing. Only a run whose last line is `SIGNOFF PASS` is signed off.

| Command | What it prints | Time on 8 cores |
|---|---|---|
| `make typ` | the netlists and layouts, then the cycle testbench at typ on the extracted tile: errors, supply current, high- and low-gain gain, pedestal, switching point, frame memory, baseline residual, test pulse, GCOL restore, the race frames and the over-range frames, and the rows pixel_cycle_typ and supply_current | about 6 minutes |
| `make check` | the tcltest cases (`N passed, N failed`), `signoff run` on every configuration with its checks and a last line `SIGNOFF PASS` for each, the model records, the datasheet, and the pending list | about 26 minutes |

## The tile

`layout/pixel.tcl` places the five drawn blocks and wires them as one tile of 43.0 by 48.1 um (2068 um^2, from `signoff run signoff/pixel_drawn.toml`). This is the smallest pitch the script reaches so far; the separate channels of the row lines and the left column lines, and the comparator's own column, set it. The blocks take 961 um^2 of it (csa 201, cds 415, comparator 216, readout 122, precharge 7).

![The tile](doc/plots/layout_pixel.png)

Phases run horizontally and the column's lines vertically, each at the same position on both edges so that tiles abut. Every line is 0.2 um wide. The table is the one that `layout/lines.py` reads back from the tile's GDS for the datasheet.

| Lines | Direction | Layer | Position from the lower-left corner (um) |
|---|---|---|---|
| RST, BLINE, CDSG, SH, SEL, FORCE, TP | horizontal | Metal3 | y 0.9, 1.4, 1.9, 2.4, 2.9, 3.4, 3.9 |
| COL, GCOL, VREF, VBP, VCASP, VCASN, VBSF, VOF | vertical | Metal2 | x 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5 |
| VPRE, VTHR, VBN | vertical | Metal4 | x 33.5, 34.0, 34.5 |
| VDD | vertical | TopMetal2 | x 33.5 to 38.4 |
| VSS | ring | Metal1 to TopMetal2 | at the outline, 2.4 um of TopMetal2 on each side |

VDD and VSS run vertically on TopMetal2, 4.9 and 4.8 um a column, with TopMetal1 across. Fed from the column's foot, the farthest of 48 pixels drawing 13 uA each sees 1.65 mV of drop on VDD and 1.69 mV on VSS at the kit's typical TopMetal2 sheet resistance. A VSS ring on every metal at the outline, open only where the lines cross it, shields IN, CLF and A from a neighbour. readout sits against cds, so B is 7 um of Metal2. IN reaches TopMetal2 at a 2.0 by 2.0 um landing on the readout's C_inj tab, labelled IN, with only IN and VSS under it and a VSS frame around it, and no passivation opening: the bump's opening belongs to the die. The extraction gives IN 11.25 fF of wiring, of which the tile adds 1.92 fF outside the blocks, and the noise testbench fits C_in = 123.0 fF at typ with the 70 fF detector. `doc/notes/pixel-layout.md` has the floor plan, the couplings and the failures met.

## Blocks

| Block | Source | Contents |
|---|---|---|
| csa | `cells/csa.sch`, drawn in `layout/csa.tcl` | NMOS input (16/0.6 um), NMOS and PMOS cascodes, PMOS load, C_H (3.6 fF), C_L (16 fF), reset switch, gain switch with half-width dummies, and the overflow device M11 from VDD to IN on VOF |
| comparator | `cells/comparator.sch`, drawn in `layout/comparator.tcl` | NMOS pair against VTHR, common-centroid with dummies, class-A output, M_FB latch and FORCE on their own current source, RST clear, buffered LG |
| precharge | `cells/precharge.sch`, drawn in `layout/precharge.tcl` | minimum switch from CLF to VPRE driven by BLINE |
| cds | `cells/cds.sch`, drawn in `layout/cds.tcl` | C_CDS (150 fF), clamp to VREF, PMOS follower SF1 (4 uA) in its own well, CMOS S/H, C_B (100 fF), and the noise band: 86 fF from OUT to BAND, which switches to VSS during reset and the signal phase and floats through the baseline |
| readout | `cells/readout.sch`, drawn in `layout/readout.tcl` | NMOS follower SF2 and select switch to COL, buffered LG sampled onto GH with SH, GCOL pull-down, C_inj (3 fF) |
| pixel | `cells/pixel.sp`, drawn in `layout/pixel.tcl` | the tile: the five blocks, whose wires come from its extraction |
| wires | `cells/wires.sp`, written by `scripts/wires.tcl` | the loads and couplings that the tile adds between blocks, from its extraction, shared by the model's block runs and the blocks' own testbenches (`make wires` after `make pex`) |

The pixel's ports are IN, COL, GCOL, RST, BLINE, CDSG, SH, SEL, FORCE, TP, VTHR, VPRE, VREF, VBP, VCASP, VCASN, VBN, VBSF, VOF, VDD and VSS. Testbenches reach OUT, CLF, LG and B as nets of the tile (`xpix.out`) and nets inside a block by the extraction's flattened names (`xpix.xcds_a`). Biases come from the column periphery, which `benches/fixture.sp` stands in for: ideal currents into diode-connected masters, a replica csa held in reset for V_PRE, and V_THR = V_PRE + 0.7 V. VOF comes from a diode-connected 1 by 4 um sg13_hv NMOS fed 1.2 uA, and each bias line carries 10 pF to its rail; every row is judged with this stand-in. At fast silicon and 60 C the overflow device's leakage into IN adds to the high-gain ENC and takes charge near full scale, and it grows steeply with VOF, so VOF must not be set above what that master gives. The column subcircuit in `benches/phases.sp` has the 1 pF column with its 5 uA sink and a PMOS that precharges GCOL from 5 ns after SEL until 20 ns into the next frame, off during SEL.

The 86 fF of the noise band sets the high-gain noise bandwidth in the signal phase. During the baseline it would slow the CSA's settling of the reset step, together with C_CDS, so its bottom plate floats from the end of reset until the clamp opens, and the reset step settles to within 1% before the baseline is stored. BAND returns to VSS through a switch on CDSG inverted, whose inverter trips near the NMOS threshold, so only after the clamp is off.

Far beyond full scale the feedback saturates and IN would fall below ground, where the n+ junctions on IN and CLF inject electrons into the substrate. M11 keeps IN at -0.26 V or above for 10, 50 and 500 times full scale delivered over 20, 20 and 200 ns at every corner of the extracted tile, and adds 0.86 fF and 0.42 pA at ss and 60 C to IN (`doc/notes/overflow-device.md`). The operating point of the main devices is in `doc/notes/operating-point.md`: the input device is in moderate inversion (gm/Id 20 per volt at typ), and the csa's load runs in triode, so the CSA draws 6.2 uA.

## Frame

The frame table is kept in clocks of the 10 ns sequencer clock, and a frame is 96 clocks. The testbenches trigger a frame every 100 clocks and drive the phases through 1 kOhm with 1 ns edges.

| Phase | Clocks | ns | Asserted |
|---|---|---|---|
| reset | 0 to 10 | 0 to 100 | RST, BLINE, CDSG |
| baseline | 10 to 39 | 100 to 390 | BLINE and CDSG until 390 (BLINE until 100 with pre-charging disabled), SH from 150 |
| signal | 39 to 80 | 390 to 800 | SH until 800; the charge arrives at 410 to 412; VTHR raised by 1.0 V from 500 until the next RST |
| hold and readout | 80 to 96 | 800 to 960 | B and GH held; SEL from 870 to 950 |

SH closes at 150 ns, while the clamp still holds A, so B gives up the last frame's value before the baseline is taken. VTHR is raised at 500 ns so that no decision comes too late for B to settle, and a decision that has started by then completes. T_CDS, from CDSG falling to SH opening, is 410 ns. In the first frame after power-up SH is closed from time zero, so that B has a DC path at the operating point.

## Sequencer

`rtl/sequencer.sv` produces the frame table above from a 100 MHz clock. The trigger is asynchronous and passes a two-stage synchroniser, so a frame starts two clocks after the trigger's rising edge is sampled. A frame runs exactly 96 clocks, and the sequencer then waits for the next trigger. A trigger during a frame is ignored and counted. The settings pc_en, force_lg and tp_en are taken at the start of each frame.

| Port | Direction | Function |
|---|---|---|
| clk | input | 100 MHz clock |
| reset_n | input | asynchronous reset, active low |
| trigger | input | asynchronous frame trigger, rising edge |
| pc_en | input | pre-charging: BLINE falls at clock 39, or with RST at clock 10 when low |
| force_lg | input | FORCE asserted from clock 50 to 90 |
| tp_en | input | TP asserted from clock 0 to 41 |
| rst, bline, cdsg, sh, sel | output | frame phases as in the table above |
| force_gain | output | the pixel's FORCE |
| tp | output | test pulse; its fall at clock 41 injects C_inj VDD of signal charge into IN |
| close | output | close of the decision window, from clock 50 until the next frame starts; the column raises VTHR from it |
| busy | output | asserted during a frame |
| ignored[7:0] | output | triggers ignored during a frame, saturating at 255 |

After reset every output is low except close, which is high as between frames. The test pulse rises while RST holds the CSA, because a rising TP pushes charge of the wrong sign into IN.

The sequencer's testbench (`rtl/sequencer_tb.sv`, Icarus) drives the model below on a nominal parameter set that the testbench lists itself (the design values, not a block run's), and its first line of output says so. Triggers come at spacings of 99 and 101 clocks, at offsets between clock edges, with one trigger during a frame, and the settings change between frames. Every output is compared at every clock with the testbench's own copy of the table, the synchroniser latency must be the same in every frame, and frames of 0 to 20 fC and a test-pulse frame are decoded from COL and GCOL within 2% of 21.9 fC. A separate reset test (`rtl/sequencer_reset_tb.sv`) counts outputs that are x or z during and after reset, with the trigger toggling and in the middle of a frame, and counts frames started when reset is released with the trigger held high, which must be none. Its failures add to the seq_bench figure.

`flow/run.sh` takes the sequencer through the kit's stock OpenROAD flow scripts (`flow/config.mk`): ihp-sg13g2 on a 100 um die, repaired at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, with a 5% derate (early 0.95, late 1.05) in `flow/sequencer.sdc`. The seq_flow testbench then times the routed design with OpenROAD, one corner at a time, on the flow's own parasitics (6_final.spef). That extraction is at nominal RC, not at each corner's RC.

## Model

`model/pixel.sv` is a real-number model of the pixel in SystemVerilog. It is stepped every 0.1 ns and follows the charge on the IN node:

- high gain: OUT = V_IN + q/C_H, where q holds the detector's and the test pulse's charge and C_H p from the reset switch (the pedestal p);
- the comparator sets LG when OUT passes V_THR = V_PRE + 0.7 V, or on FORCE, and holds it until RST; the close of the decision window raises V_THR by 1.0 V;
- low gain: OUT = V_IN + (q + q_pc)/(C_H + C_L), with the pre-charge term q_pc = C_L (OUT_b - V_PRE) + C_P (V_IN - V_PRE), where OUT_b is OUT when BLINE fell ("Design of ePixM", section 5, equations 5.1 and 5.2). With pre-charging, OUT_b is the baseline and the switch leaves no step; with BLINE ending at RST, OUT_b is V_IN and the step is -p C_L/(C_H + C_L);
- OUT settles with the CSA's pole, which is slower while the clamp holds A because C_CDS then loads OUT, and takes V_IN at once in reset; A = V_REF + g_div (OUT - OUT at the clamp's release), B follows V_B + g_SF1 (A - V_REF) through the S/H pole and takes the hold step when SH opens, and COL = V_COL + g_SF2 (B - V_B) while SEL is asserted, falling with the column's sink otherwise.

| Parameter | Meaning | From |
|---|---|---|
| c_h, c_l | feedback capacitors, from the OUT slopes in high gain and with LG driven | csa run |
| v_in, pedestal | OUT in reset, and the final value of its step when RST opens | csa run |
| v_pre, v_thr_set, v_thr_block | V_PRE, V_THR - V_PRE, and the raise at 500 ns | csa run (fixture) |
| tau_out | CSA settling, the mean delay of OUT after 1.0 fC less an empty frame | csa run |
| tau_base | CSA settling with the clamp closed, from OUT at 150, 250 and 350 ns into the frame, which also gives the pedestal's final value | csa run |
| g_div, v_ref | C_CDS divider onto A, and the clamp level | cds run |
| g_sf1, b_rest, hold_step | SF1 and S/H from A to B where the column is read, B at the baseline, and the S/H step | cds run |
| tau_b | S/H pole, the mean delay of B less that of OUT | cds run |
| g_sf2, col_rest | SF2 and select switch from B to COL, and COL at the baseline | readout run |
| v_dd | the supply, which sets the test pulse's charge | the run's corner |

Every parameter above is required. The model stops with the name of a parameter whose plusarg is missing, and the Tcl that reads a parameter file (`scripts/model.tcl`) refuses a file with a missing or unknown name. A parameter file is written by the model testbench into its run folder (`spec/model/CORNER/parameters.txt`), and every record made from it begins with that corner and that file.

Four values are constants of the model, fixed design values that no block run measures and that cannot be set from outside:

| Constant | Meaning | Value |
|---|---|---|
| C_P | CLF's parasitic | 4 fF |
| C_INJ | the injection capacitor | 3 fF |
| TAU_COL | COL's settling while selected | 5 ns |
| COL_FALL | COL's fall between selects, through the column's 5 uA sink into 1 pF | 5 mV/ns |

Each block run is an ngspice deck in `benches/` (`model_csa.sp`, `model_cds.sp`, `model_readout.sp`) that includes the wire loads that the tile adds between blocks (`cells/wires.sp`, from the tile's extraction) and the extracted layouts of the blocks. Each block is loaded by its next stage and driven by its real source or a stand-in: the csa sees the pre-charge switch on CLF and the cds stage on OUT, the cds stage is driven through the poly resistor of its settling testbench and loaded by the readout, and the readout's B is set at the levels that the cds run held. The cds run reads B where the column is read, so g_sf1 holds the S/H step and the kick of SEL through SF2 onto C_B. `make model` builds the model and its frame testbench (`model/frames_tb.sv`, which drives it through the sequencer) in Verilator into `build/model/frames`, and runs the model testbench at one corner.

The model has no comparator offset or delay, and no output ceiling. Its switching point is therefore that of the threshold alone, and its transfer curve runs linearly to 30 fC, so neither is a figure of the pixel.

## Testbenches

Each frame testbench is an ngspice deck in `benches/` with a Tcl script in `scripts/` that prints its figures. The cycle, linearity, noise and model testbenches are Tcl commands that write and run their own ngspice decks (`scripts/spice.tcl`), because each run chooses what the next simulates or needs a netlist of its own.

| Testbench | Figures | Method |
|---|---|---|
| cycle | errors, idd_ua, hg_mv_fc, lg_mv_fc, pedestal_mv, p_mv, memory_e, residual_pct, tp_fc, gh_over_mv, gcol_restore_ns, race_frames, race_worst_fc, q_sw_fc, overrange_in_v, overrange_clf_v, overrange_memory_e, overrange_misses | nine frames from power-up (empty, 0.5 fC, empty, 10 fC, empty, 21.9 fC, empty, empty, and a test pulse as the sequencer drives TP), then race frames: bisection on the charge until the frames whose latch node leaves rest between 480 and 510 ns are at most 1 ns apart. Errors count wrong gain bits read on GCOL, gains outside their windows, a latch not cleared by reset, a column below 0.25 V, an empty frame more than 20 electrons from the empty frame after an empty one, more than 1% of the reset step left when the clamp opens (a single pole fitted to OUT at 189, 289 and 389 ns of an empty frame), a frame of the search that its gain bit does not decode within 2% of 21.9 fC, a search that does not close, GCOL not restored within 20 ns after a low-gain frame, and IN or CLF below -0.3 V in over-range frames: 10, 50 and 500 times 21.9 fC over 20, 20 and 200 ns after two empty frames, each followed by an empty frame whose departure from the reference beyond 1 e- is counted in overrange_misses, apart from the errors |
| gain | hg_mv_fc | slope of COL over frames of 0.2 to 1.0 fC; a frame with its gain bit set fails the testbench |
| noise | enc_e, enc_lg_e, enc_static_e, enc_two_phase_e, the budget, residual_pct, reset_charge_e, enc_lg_no_precharge_e, and both estimates from 30 to 150 fF, c_in_ff and c_in_wiring_ff | the pixel held static in the signal phase, the baseline and reset. Static estimate: .noise at B weighted by 4 sin^2(pi f T_CDS). Two-phase estimate for the input device and the load: a 0 V source in series with each gate gives their transfers, the signal sample through the signal-phase transfer to B and the baseline sample V(OUT) - V(A) through the baseline-phase transfer times the gain from OUT to B, 410 ns earlier, with their phases; the rest statically weighted. Both add the clamp's kT/C (.noise of the clamp alone in the baseline) and the reset term, the frozen charge on IN (.noise of IN in reset on the capacitance to ground) times the residual measured as in cycle. IN, CLF and A are held by noiseless 100 GOhm resistors, A through its name in the tile's extraction. c_in_wiring_ff is the extracted wiring on IN. Low gain adds the charge sampled on CLF, with C_L and C_P fitted to the AC response |
| linearity | range_fc, inl_pct | frames from 0.25 to 30 fC, the switching point bracketed to 0.01 fC, frames every 0.01 fC through the first 0.3 fC above it, and charges beyond 30 fC until a frame leaves the band. Each frame is decoded with its own gain bit against slopes fitted through one empty frame's pedestal. INL is the worst decoded error up to 21.9 fC in percent of it, and the range ends below the first frame outside 2% of 21.9 fC |
| pedestal | suppression_db | two pixels, pre-charging running and disabled, FORCE at 500 ns in two frames in a row, steps against unforced frames |
| swpt | q_sw_fc | 1.3 fC, then a slow ramp to 3.0 fC with VTHR fixed; charge at the flip |
| settle | time_ns | 21.9 fC after an empty frame, 0.25 fC after 21.9 fC and 1.5 fC after 0.25 fC: time from the charge at 410 ns until B stays within 0.5% of its step, and time from SH closing until B stays within 0.5% of its return to the baseline after 21.9 fC |
| loop | pm_deg | closed-loop AC in both gains with the CDS clamped and released; a capacitive feedback network fitted to V(IN) and V(OUT) gives the loop gain |
| csa_loop | pm_deg | the loop testbench on csa alone, with the next stages' inputs as kit devices at OUT |
| cmp_latch | errors | comparator alone, OUT driven through a poly resistor as a ramp and as the pixel's exponential approach, LG loaded by the csa's gain switch and the readout: bisection until the latch node's movement times are 1 ns apart from 480 to 510 ns, a crossing before RST, FORCE, and power-up with the latch set |
| pc_step | suppression_db | the pedestal testbench's method on the drawn csa and pre-charge switch, LG driven through a kit inverter, steps on OUT |
| col_settle | time_ns | readout alone into 1 pF and the 5 uA sink, B held at 1.0 and 2.4 V: time from SEL until COL stays within 0.5% |
| cds_settle | time_ns | cds alone driven through a poly resistor standing for the CSA's output resistance, B loaded by the readout's input |
| noise_check | transient_e, its 95% interval, two_phase_e, static_e | outside CI: a trrandom source in series with the input device's gate, sized from the white level of its channel noise in .noise, over 9 run folders of 50 frames with fixed seeds and one ngspice thread each; the held value of B in every frame but the first of each folder, against both estimates for that source alone |
| model | gain_error_pct, model_mv_fc, pixel_mv_fc | the csa, cds and readout runs give the model's parameters (printed), the model runs the frames of the gain testbench through the sequencer, and the whole pixel runs the same frames; the error is in percent of the pixel's gain. A failed simulation fails the testbench |
| seq_sim | failures, unknown_outputs | the sequencer's testbench, with the model on nominal parameters, and the reset test, compiled and run by Icarus; no corner bears on them |
| seq_flow | route_violations, worst_slack_ns | the stock flow, the detailed router's last violation count, and the worst of setup and hold slack at both corners |

The switching point of the cycle and linearity testbenches is that of a 2 ns charge and includes the comparator's delay, so it reads above the swpt figure.

## Use

| Command | What it does |
|---|---|
| `make typ`, `make check` | as in Getting started; `make check` is what CI runs |
| `make corners CORNER=slow VDD=3.0 TEMP=60` | cycle, gain, noise, linearity, pedestal, swpt, settle and loop at one corner without mismatch, with optional supply and temperature. It leaves out model, seq_sim and seq_flow, and switching_spread, which needs the mismatch samples and runs only in `make mc` and `signoff run` |
| `make crossings` | the same eight testbenches at the four crossings of the ranges, from `signoff/crossings/pixel.toml`, without mismatch |
| `make mc` | swpt, pedestal and cycle over 30 mismatch samples at slow, which gives switching_spread and the pedestal and cycle over mismatch |
| `make noise-check` | the noise_check testbench at typ, from `signoff/noise_check/pixel.toml`: the two-phase estimate of the input device's channel noise against a seeded transient of that source alone over 441 frames, outside CI |
| `make layout` | the five blocks and the tile drawn by Magic into `build/layout/` |
| `make lvs` | DRC and LVS of the drawn blocks and the tile through `signoff` |
| `make pex` | the extracted netlists of the drawn blocks and the tile through `signoff`, in `build/extracted/` |
| `make wires` | `cells/wires.sp` written anew from the extractions of `make pex` |
| `make model CORNER=slow` | the model built in Verilator, then the model testbench at the corner: its csa, cds and readout block runs, the model's and the whole pixel's frames, and model_agreement |
| `make model-transfer`, `make model-sequence` | the model's transfer curve from 0 to 30 fC and a sequence of 10,000 frames from a fixed seed, into `build/model/`, with the parameters of the last whole run at typ (or `MODEL_RUN=build/signoff/pixel.sim.model` after `make model`). Each record and CSV begins with the corner and the file of its parameters |
| `make sequencer` | seq_sim's two testbenches in Icarus outside signoff: the sequencer's testbench with the model on nominal parameters, and the reset test |
| `make flow` | seq_flow outside signoff: the sequencer through the stock flow, its routing violations, and its slack at the slow and fast corners |
| `make datasheet` | `doc/datasheet.md` and its plots from the results that `make check` and the model records left in `build/` |
| `make test` | the tcltest cases of the measurement code, after building the model's Verilator binary, which the model's cases run |

## Folders

`cells/` schematics, the SPICE top and the wire loads, `layout/` Magic scripts of the drawn blocks and the tile, the layout render and the tile's line table for the datasheet, `benches/` decks and the fixture, `scripts/` Tcl measurements and the datasheet generator, `model/` the real-number model and its frame testbench, `rtl/` the sequencer and its testbenches, `flow/` the stock-flow script, `tests/` tcltest cases (`cases/` inputs written here, `faults/` planted faults), `signoff/` configurations, limits, crossings and pending list, `doc/` the datasheet (generated by `scripts/datasheet.tcl` from `doc/datasheet.in`, with its plots in `doc/plots/`), design review and notes.
