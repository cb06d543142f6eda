Design review
=============

The plan was reviewed before design work by reviewers who took no part in it and worked concrete cases by hand. A second set of cases followed the first schematic pixel, found by reading its blocks and rerunning its testbenches with finer charge steps and at the crossings of the ranges. Each finding is kept below with the fix taken and the testbench or run that covers it.

Unless a row says otherwise, figures come from ``signoff run signoff/pixel.toml`` at the four corners of the configuration, on the extraction of the whole tile. Rows R1 to R28 were written when csa and cds alone were drawn, and their figures stand for that netlist where they give no other.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A PMOS S/H switch with its well at VDD is below threshold at the baseline through body effect, so B stays about 0.12 V high after a large frame.
     - serious
     - The S/H is a CMOS transmission gate. SH closes at 150 ns, while the clamp holds A.
     - The ``settle`` testbench measures the return of B after SH closes in the frame of 0.25 fC after 21.9 fC (``back_recovery_ns``), and cds_settling holds it at slow and slow_cold. The same testbench runs at typ and fast in the same configuration.
   * - 2
     - The reset switch's charge puts a pedestal p on OUT that the replica never sees, so the switching point falls and a 1.5 fC gain frame would switch.
     - serious
     - V_THR = V_PRE + 0.7 V, p is budgeted, and the gain frames run from 0.2 to 1.0 fC. A frame read with its gain bit set fails the ``gain`` testbench.
     - ``cycle`` prints ``p_mv`` and ``q_sw_fc`` at every corner. ``swpt`` gives the lowest switching point at fast, 1.96 fC in ``signoff sim signoff/pixel.toml swpt --corner fast --samples 0``, so 1.0 fC is below 0.6 of it.
   * - 3
     - Charge left on CLF by the pre-charge switch reaches IN when the gain switch closes, so the forced step is only 12.6 dB below the disabled step.
     - serious
     - The gain switch has half-width dummies on both sides. The pre-charge switch is a minimum device with no dummy (see the notes). BLINE and CDSG fall together at 390 ns. In the drawn csa, LG and LG_B are routed so that their coupling into IN and CLF cancels.
     - pedestal_step at every corner. Planted fault ``precharge_wrong_plate`` fails it.
   * - 4
     - With BLINE merely held low, CLF's level on a forced frame is arbitrary, and an earlier low-gain frame can leave a ghost on C_L.
     - serious
     - With pre-charging disabled, BLINE ends with RST, so C_L is reset every frame.
     - The ``pedestal`` testbench forces two frames in a row on both pixels. ``cycle`` reads empty frames after 10 fC and 21.9 fC against an empty frame after an empty one (see R6).
   * - 5
     - Settling at slow with 3 uA in SF1 and 165 fF on B takes 283 ns.
     - serious
     - C_B is 100 fF and SF1 carries 4 uA. The high-gain bandwidth limit (the 86 fF noise band on OUT in the signal phase) slows the high-gain case.
     - cds_settling at slow and slow_cold on the extracted core, and cds_settling_drawn on the extracted cds alone (``signoff run signoff/cds.toml``).
   * - 6
     - An asynchronous trigger moves the charge by up to 10 ns, so a charge at 400 ns meets CDSG falling.
     - serious
     - The charge arrives at 410 ns, one sequencer clock after CDSG, and the sequencer starts a frame a fixed two clocks after the synchronised trigger.
     - Every frame testbench puts the charge at 410 ns. seq_bench sends triggers off the clock grid at spacings of 99 and 101 clocks and checks that the synchroniser latency is the same in every frame.
   * - 7
     - The gain bit followed the live comparator while B was held, so a value and its gain bit could disagree.
     - moderate
     - LG is sampled with SH onto GH, which drives GCOL. The sample is taken from a buffered LG (see the notes).
     - ``cycle`` reads GCOL in the SEL window and counts a wrong gain bit as an error.
   * - 8
     - ``idd_ua`` averaged over the whole frame hides the column driver's current.
     - moderate
     - ``idd_ua`` averages the pixel supply over the last 30 ns of the SEL window, after the column has settled, and the fixture has its own supply. The largest frame of the cycle testbench counts.
     - supply_current at typ.
   * - 9
     - The noise budget did not add up and the low-gain estimate missed the kT/C sampled on CLF.
     - moderate
     - C_B is 100 fF, and C_CDS went from 300 to 150 fF when the baseline was settled (R25). The clamp's kT/C comes from .noise of the clamp in the baseline configuration, the hold switch's is in the .noise at B, and kT(C_L + C_P) is added to the low-gain estimate with C_L and C_P fitted to the AC response.
     - hg_enc at every corner. lg_enc_stretch is printed.
   * - 10
     - With the clamp and the charge both at 400 ns, part of the step is clamped away.
     - moderate
     - CDSG falls at 390 ns and the charge arrives at 410 ns.
     - model_agreement at every corner, whose model and transistor frames both take the charge at 410 ns, and hg_gain.
   * - B1
     - A decision late in the signal phase (after about 690 ns) latches LG while B has no time to settle, so the value and its valid gain bit disagree.
     - serious
     - The column periphery raises VTHR by 1.0 V at 500 ns and holds it until the next reset.
     - The race frames of ``cycle`` (R1 and R7).
   * - B2
     - The extracted rows (gain, ENC, settling) were held only on schematics, so a layout slip that adds capacitance to C_H would go unseen.
     - serious
     - csa and cds are drawn in Magic, pass DRC and LVS in their own configurations, and the pixel simulates their extracted netlists.
     - hg_gain, hg_enc and cds_settling at every corner of ``signoff/pixel.toml``. Planted fault ``csa_out_along_in`` fails hg_gain.
   * - R1
     - A charge just above the switching point crosses V_THR as the window closes at 500 ns. LG rose and fell again because M_FB returned its current to the shared tail, and the frame read 344 mV below the empty frame with its gain bit clear.
     - serious
     - M_FB and the force device sink from their own current source, and the LG buffer trips well above the latch point, so a decision that has moved LG completes and stays latched until RST. RST clears the latch by pulling the decision node low first (see the notes).
     - ``cycle`` at every corner (pixel_cycle): the race frames are decoded with their own gain bit, and a miss of more than 2% of 21.9 fC is an error.
   * - R2
     - The linearity testbench fitted the low-gain frames alone with a free intercept, left out high-gain frames and dropped the frame of R1 without a count.
     - serious
     - Every frame is decoded with its own gain bit: high-gain and low-gain slopes are fitted through one empty frame's pedestal, and INL is the worst decoded error up to 21.9 fC. Frames are stepped by 0.01 fC through the first 0.3 fC above the switching point, found by bisection. No frame is skipped.
     - lg_inl at every corner. tcltest cases with a wrong gain bit, a low-gain line offset at the switch and a missing frame.
   * - R3
     - lg_range printed the largest charge applied, not where the output leaves the 2% band.
     - moderate
     - Charges are applied beyond the largest coarse frame until a frame leaves the band, and the edge is bisected to 0.1 fC.
     - lg_range at every corner. The crossing of slow transistors with bcs passives is run on the extracted core (see the notes on crossings).
   * - R4
     - The pending list left out parts that the specification names and that are not built.
     - moderate
     - Every part not built stands on the pending list under a key without a colon. The model, the sequencer, the datasheet and their faults have since been built and have left the list. The three blocks not drawn and the whole pixel's area remain.
     - Reading ``signoff/pending``.
   * - R5
     - The gain switch's comment called it the size of the pre-charge switch.
     - minor
     - Corrected.
     - Reading ``cells/csa.sch``.
   * - R6
     - Each frame remembered the one before: with SH closing 10 ns before the clamp opened, an empty frame after 21.9 fC read 5.0 mV low at COL at typ.
     - serious
     - SH closes at 150 ns, 240 ns before CDSG falls (see the notes on frame memory and bias settling).
     - ``cycle`` at every corner: empty frames after 0.5 fC, 10 fC and 21.9 fC against one after an empty frame, an error beyond 20 electrons.
   * - R7
     - A sweep of crossing times missed the race of R1, because LG moves 8 to 16 ns after the crossing.
     - serious
     - ``cycle`` bisects on the charge until the frames whose latch node moves between 480 and 510 ns are at most 1 ns apart, and prints their charges and times.
     - ``cycle`` at every corner (pixel_cycle). The search logic has tcltest cases with a known latch-time curve.
   * - R8
     - Block runs for the model would not see the wire loads that lived in the pixel netlist, and a drawn block would count its own wires twice.
     - serious
     - The wires between blocks are one include, ``cells/wires.sp``, which the pixel and the block testbenches share. The IN-OUT coupling inside csa left it when csa was drawn.
     - model_agreement at every corner: the model's csa, cds and readout runs include ``cells/wires.sp`` and see the extracted core. ``csa_loop`` and ``cds_settle`` include the same loads. The planted fault on SF1's bias in ``cells/pixel.sp``, which the block runs cannot see, fails model_agreement.
   * - R9
     - The benches drove SEL across the end of the 96-clock frame, returned V_THR inside SEL and put BLINE 2 ns before CDSG.
     - moderate
     - The phase table is kept in clocks of 10 ns in ``benches/phases.sp``: RST 0 to 10, BLINE and CDSG 0 to 39, SH 15 to 80, SEL 87 to 95, V_THR raised from 50 until the next RST.
     - Every frame testbench. seq_bench compares every output of ``rtl/sequencer.sv`` at every clock with its own copy of the table, and the model's gain frames run through the sequencer. The planted fault with BLINE falling at clock 45 fails seq_bench.
   * - R10
     - The extracted rows stand on a mixed netlist, and the whole pixel's area is unknown.
     - serious
     - comparator, precharge and readout are drawn (``layout/comparator.tcl``, ``precharge.tcl``, ``readout.tcl``), each with a configuration of kind analog and its one row on the block alone. ``layout/pixel.tcl`` places the five blocks and wires them as one tile of 43.0 by 48.1 um (2068 um^2). ``signoff/pixel_drawn.toml`` holds the tile's DRC, LVS, area and hg_gain_drawn, and ``signoff/pixel.toml`` lists the tile with its layout, so every pixel testbench simulates the tile's extraction.
     - ``signoff run`` on every configuration in ``signoff/``. signoff labels the pixel's rows met without "on the schematic".
   * - R11
     - The model fell back to typed-in defaults for parameters that a block run should give.
     - serious
     - Every run-derived parameter is required, and a missing or unknown name stops the model, its Tcl runner and its records with one message naming it. c_p, c_inj, tau_col and col_fall are fixed constants of the model, listed as such. Each record begins with its corner and its parameter file, and the datasheet refuses a transfer record at another corner than the transistors' curve. The sequencer's testbench gives its own nominal set and says so.
     - tcltest cases in ``tests/model.test`` (a parameter file with a name missing and one misspelt, the model binary with a plusarg missing) and ``tests/datasheet.test`` (a record at the wrong corner).
   * - R12
     - The test pulse had never been simulated on transistors.
     - serious
     - The cycle testbench drives TP in its last frame as the sequencer's table does, decodes it with its gain bit and prints ``tp_fc``. A wrong gain bit counts as an error.
     - ``cycle`` at every corner: 10.02 fC at typ, 9.91 to 9.95 fC elsewhere. The datasheet gives these figures.
   * - R13
     - A reset released with the trigger held high started a frame.
     - serious
     - The synchroniser and the last trigger value reset to 1, so a trigger already high is no edge.
     - ``rtl/sequencer_reset_tb.sv`` releases reset with the trigger high, in mid-frame and from reset, and counts frames started. Its failures add to seq_bench's figure.
   * - R14
     - seq_routed counted the first detailed-routing pass.
     - moderate
     - The count is taken from the last pass, and a log with no pass, an unfinished last pass or a missing count fails.
     - tcltest cases in ``tests/sequencer.test`` with a two-pass log whose last pass has violations.
   * - R15
     - make accepted VDD=5 and TEMP=200, and failing benches printed their source text.
     - serious
     - The Makefile refuses CORNER, VDD and TEMP outside the configuration's corners and the specified ranges with one line, before anything is built. Bench entry points print only their substituted message.
     - ``tests/make.test`` (VDD=5, TEMP=200, VDD=abc, CORNER=nokit) and a failing-bench case in ``tests/benches.test``.
   * - R16
     - Rows without corners were labelled typ, records did not name their corner or run, and C_H was the plan's figure.
     - moderate
     - The datasheet names the flow's corner for seq_slack and no corner for the other sequencer rows, every record carries its corner and parameters, and C_H comes from the model's csa run.
     - tcltest cases in ``tests/datasheet.test``.
   * - R17
     - The datasheet lacked a pin table, levels, loads, edges and bias ranges.
     - moderate
     - Not mended here. The loads come from the extraction of the whole tile, which is the next piece of work.
     - On the pending list with the tile.
   * - R18
     - GH was kicked above VDD when SEL rose.
     - moderate
     - Not mended. The junction it forward-biases passes under 100 pA at the largest excursion (see the notes on the held gain bit).
     - ``cycle`` prints ``gh_over_mv`` at every corner: 124 to 196 mV.
   * - R19
     - The static estimate took both CDS samples through the signal-phase transfer.
     - moderate
     - The noise testbench adds a two-phase estimate for the input device and the load and prints both at every corner. A seeded transient of the input device's channel noise checks it (see the notes on the noise check).
     - ``noise`` at every corner; ``make noise-check``.
   * - R20
     - The lock's lg_inl text said "percent of the low-gain range".
     - minor
     - The locked text, the README and the datasheet say percent of the 21.9 fC range.
     - Reading the lock, README and datasheet.
   * - R21
     - The results did not say that mismatch samples miss the pedestal row, nor which benches each make target runs.
     - moderate
     - The README says both, and that ``make corners`` leaves out the spread row.
     - Reading the README.
   * - R22
     - A bump pad cannot fit a 50 um tile, and a large landing adds up to 11 fF to IN.
     - serious
     - The tile has no passivation opening. IN reaches TopMetal2 at a 2.0 by 2.0 um landing on the readout's C_inj tab, with only IN and VSS under it and a VSS TopMetal2 frame 2 um around it. The tile adds 1.9 fF to IN outside the blocks (11.25 fF of wiring on IN in all, from ``signoff extract signoff/pixel_drawn.toml pixel``).
     - hg_enc and hg_gain on the extracted tile at every corner. The noise testbench prints c_in_wiring_ff, and ``cells/wires.sp`` gives what the tile adds.
   * - R23
     - One V_PRE replica serves a column whose pixels' VSS rises with the column's current.
     - serious
     - The tile's VDD and VSS rails are 4.9 and 4.8 um of TopMetal2 a column, and a mesh with TopMetal1 across. At the kit's typical TopMetal2 sheet resistance the farthest of 48 pixels sees 1.65 mV on VDD and 1.69 mV on VSS (about 2.3 mV on TopMetal2 alone at its largest). The runs with the rails offset against the fixture are not done here.
     - The computed drop in the tile's layout note. The rail-offset runs are on the pending list.
   * - R24
     - GCOL recovering into the next baseline couples into IN through any crossing.
     - serious
     - No line crosses or runs beside IN, CLF or A without VSS between in the tile. GCOL is a precharged line: the fixture's column PMOS is pulsed from 5 ns after SEL and is off during it. In the extraction IN has no coupling to GCOL, 5 aF to COL and at most 1 aF to each phase line.
     - The cycle testbench's frame-memory case on the extracted tile at every corner, and its gcol_restore_ns, which counts more than 20 ns as an error.
   * - R25
     - The estimate left out the reset switch's frozen charge that the baseline does not finish settling (7.6% at typ).
     - serious
     - The 86 fF noise band moved into cds and floats through the baseline, and C_CDS is 150 fF, so the baseline pole is about 50 ns. The residual is 0.13 to 0.63% over the corners. The estimate adds the frozen charge, from .noise of IN in the reset configuration on the capacitance to ground, times the residual, which the noise testbench measures as the cycle testbench does.
     - ``cycle`` prints ``residual_pct`` at every corner and counts more than 1% as an error. ``noise`` prints ``reset_e`` (0.16 to 0.87 electrons). The transient check runs 441 frames.
   * - R26
     - The first cmp_latch bench repeated the crossing-time sweep of R7.
     - serious
     - The cmp_latch testbench bisects on the time at which the latch node moves, to 1 ns from 480 to 510 ns, with OUT driven through a poly resistor as a ramp and as the pixel's exponential approach, and counts a decision that does not complete, a crossing 30 ns before the close that leaves LG low, FORCE leaving LG low, LG set with neither, a latch that RST does not clear and LG between the rails.
     - comparator_latch_drawn at every corner in ``signoff run signoff/comparator.toml``, with tcltest cases in ``tests/cmp_latch.test``.
   * - R27
     - The stretch levers cannot reach 20 electrons at 20 uA.
     - moderate
     - Three attempts are recorded (the settled baseline, the input device's area and the load, current and the noise bandwidth). The best figure is 32.3 electrons (two-phase) at slow.
     - hg_enc_stretch printed; the attempts in ``doc/attempts``.
   * - R28
     - Dropping the estimated wire loads once the tile is drawn would take the wires between blocks from the model's block runs.
     - moderate
     - ``cells/wires.sp`` is generated by ``scripts/wires.tcl`` (``make wires``) from the tile's extraction less each block's own: each inter-block net's load outside its blocks and the couplings among IN, OUT, CLF, LG and B (IN to OUT gains 74 aF). The block runs include it with the drawn blocks.
     - model_agreement at every corner on the extracted tile, and ``tests/wires.test``.
   * - R29
     - The README did not open with what the IP is, its diagram and its results, and the two commands a newcomer needs came late.
     - moderate
     - The README opens with the IP, its diagram and the table of results (limit, typ, worst with its corner, status and source for every row), then `make typ` and `make check` with what each prints and how long it takes. Blocks, tile, frame, sequencer and model follow.
     - Reading the README.
   * - R30
     - A device comment claimed weak inversion where the operating point shows moderate inversion.
     - minor
     - The comments beside the main devices follow an operating-point run of the whole pixel at typ, slow and slow_cold. That run also found the csa's load in triode at every corner (6.2 uA instead of its master's 8.5 uA), which every row already includes.
     - The table in the operating-point note. The datasheet's device table comes with the integrator's datasheet, on the pending list.
   * - R31
     - The forced-switch step over mismatch fell below 20 dB in 3 of 30 samples at slow.
     - serious
     - No device was resized. On the extracted tile the nominal step at slow is 1.36 mV (36.9 dB, against 2.8 mV on the earlier core), and all 30 samples at slow lie between 22.9 and 39.8 dB. Centring the step at every corner and sizing against the spread are not done.
     - ``signoff sim signoff/pixel.toml pedestal swpt --corner slow --samples 30`` on the tile, outside CI, recorded in the mismatch note.
   * - R32
     - The datasheet gives no power per pixel and per area.
     - minor
     - Not mended here.
     - On the pending list with the integrator's datasheet.
   * - R33
     - A column cannot be read inside one frame, and a row after a full-scale row needs 220 ns to fall.
     - serious
     - Not mended here. On the tile the fall of COL after an over-range row reaches into the next frame's CDS window (below).
     - On the pending list with the column.
   * - R34
     - The shared lines carry each pixel's signal into its neighbours through the fixture's weak masters.
     - serious
     - Not mended here. The over-range frames show the same mechanism on one pixel (R36).
     - On the pending list with the column deck.
   * - R35
     - The sequencer idles with RST low, so every CSA integrates leakage to its ceiling between triggers.
     - serious
     - Not mended here.
     - On the pending list with the column.
   * - R36
     - Far beyond full scale IN falls below ground, and the n+ junctions on IN and CLF inject into the substrate.
     - serious
     - An overflow device in csa (NMOS 1/0.45 um from VDD to IN, gate on the new bias line VOF from a 1/4 um master fed 1.2 uA) adds 0.86 fF and 0.42 pA at ss and 60 C to IN, and carries 61 uA with IN at -0.3 V at slow. The cycle testbench adds 10, 50 and 500 times full scale over 20, 20 and 200 ns: IN stays at -0.26 V or above at every corner on the extracted tile. The empty frame after them reads 5.0 to 20.4 e- from the reference, against 1 e-, through the fixture's bias lines and COL's fall reaching the next frame.
     - The cycle testbench at every corner (overrange_in_v, overrange_clf_v, errors); overrange_memory_e and its misses on the pending list, and the overflow device's leakage at ff and 60 C, where it grows steeply with VOF and adds to the high-gain ENC; the README and the datasheet name that master and the 10 pF bias lines, and VOF is not to be set above it.
   * - R37
     - A resistive GCOL pull-up fast enough for 20 ns leaves the selected pixel's low too high.
     - moderate
     - GCOL is precharged by a column PMOS pulsed after each SEL and off during it.
     - gcol_restore_ns in the cycle testbench at every corner; the column testbench comes with the column.
   * - R38
     - The isolation rule named lines only, and a neighbour's rail-to-rail nodes may couple to IN.
     - moderate
     - A VSS ring at the tile's boundary on Metal1 to TopMetal2, open only where the lines cross.
     - The 3 by 3 extraction and its cycle run are on the pending list.
   * - R39
     - The references and biases ran as row lines.
     - moderate
     - Phases run horizontally; COL, GCOL, VPRE, VTHR, VREF and the biases, VOF included, vertically, each at the same position on both edges.
     - The tile's line table in the layout note and the datasheet.
   * - R40
     - cds settles with 5 ns of margin at slow_cold, and the tile replaces B's estimate with its route.
     - moderate
     - readout sits against cds, B is 7 um of Metal2 and gains 0.58 fF in the tile.
     - cds_settling on the extracted tile at slow and slow_cold.
   * - R41
     - The datasheet does not give the capacitance an integrator may add at IN.
     - minor
     - Not mended here.
     - On the pending list with the integrator's datasheet.
