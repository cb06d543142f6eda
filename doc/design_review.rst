Design review
=============

The plan was reviewed before design work by reviewers who took no part in it and worked concrete cases by hand. A second set of cases, also found by reading the plan, followed. Each finding is kept below with the fix taken and the testbench or run that covers it. Figures name the run that made them and come from the schematic (``signoff run signoff/pixel.toml``, every corner of the configuration, unless stated).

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
     - The S/H is a CMOS transmission gate. SH now closes at 380 ns, while the clamp still holds A.
     - Settle case "0.25 fC after 21.9 fC" (``back_ns``) in the ``settle`` testbench, held by cds_settling at slow and slow_cold. At typ and fast the same testbench was run with ``signoff sim signoff/pixel.toml settle --corner typ,fast``: 101 and 89 ns for this case.
   * - 2
     - The reset switch's charge puts a pedestal p on OUT that the replica never sees, so the switching point falls and a 1.5 fC gain frame would switch.
     - serious
     - V_THR = V_PRE + 0.7 V, p is budgeted, and the gain frames run from 0.2 to 1.0 fC. A frame read with its gain bit set fails the ``gain`` testbench.
     - ``cycle`` prints ``p_mv`` (127 to 229 mV) and ``q_sw_fc`` at every corner. The ``swpt`` testbench, run with ``signoff sim signoff/pixel.toml swpt --corner fast --samples 0``, gives 2.0 fC, so 1.0 fC is below 0.6 of the lowest switching point.
   * - 3
     - Charge left on CLF by the pre-charge switch reaches IN when the gain switch closes, so the forced step is only 12.6 dB below the disabled step.
     - serious
     - The gain switch has half-width dummies on both sides, which cancel because CLF and IN are joined once it closes. A half-width dummy on the pre-charge switch over-cancelled by 1 fC (see the notes), so the pre-charge switch is a minimum device with no dummy. BLINE falls at 388 ns and CDSG at 390 ns.
     - pedestal_step at every corner: 36.3 to 45.9 dB. Planted fault ``precharge_wrong_plate`` fails it.
   * - 4
     - With BLINE merely held low, CLF's level on a forced frame is arbitrary, and an earlier low-gain frame can leave a ghost on C_L.
     - serious
     - With pre-charging disabled, BLINE ends with RST, so C_L is reset every frame.
     - The ``pedestal`` testbench forces two frames in a row on both pixels and takes steps against unforced frames. ``cycle`` checks the empty frame after a low-gain frame against a 10 mV window.
   * - 5
     - Settling at slow with 3 uA in SF1 and 165 fF on B takes 283 ns.
     - serious
     - C_B is 100 fF and SF1 carries 4 uA. The added high-gain bandwidth limit (86 fF on OUT) makes the high-gain case the slowest.
     - cds_settling at slow and slow_cold: 151 to 163 ns.
   * - 6
     - An asynchronous trigger moves the charge by up to 10 ns, so a charge at 400 ns meets CDSG falling.
     - serious
     - The charge arrives at 410 ns, one sequencer clock after CDSG. The sequencer and its trigger cases are not built yet.
     - Every frame testbench puts the charge at 410 ns. The sequencer testbench is on the pending list.
   * - 7
     - The gain bit followed the live comparator while B was held, so a value and its gain bit could disagree.
     - moderate
     - LG is sampled with SH onto GH, which drives GCOL. The sample is taken from a buffered LG, because the sample switch's charge set the latch (see the notes).
     - ``cycle`` reads GCOL in the SEL window and counts a wrong gain bit as an error.
   * - 8
     - ``idd_ua`` averaged over the whole frame hides the column driver's current.
     - moderate
     - ``idd_ua`` averages the pixel supply in the SEL window, and the fixture has its own supply.
     - supply_current at typ: 18.1 uA.
   * - 9
     - The noise budget did not add up and the low-gain estimate missed the kT/C sampled on CLF.
     - moderate
     - C_CDS is 300 fF and C_B 100 fF. Both kT/C terms are added to the high-gain estimate, and kT(C_L + C_P) to the low-gain one.
     - hg_enc at every corner: 30.8 to 35.5 electrons. lg_enc_stretch is printed: 88 to 102 electrons.
   * - 10
     - With the clamp and the charge both at 400 ns, part of the step is clamped away.
     - moderate
     - CDSG falls at 390 ns and the charge arrives at 410 ns.
     - model_agreement, once the model is built (pending).
   * - B1
     - A decision late in the signal phase (after about 690 ns) latches LG while B has no time to settle, so the value and its valid gain bit disagree.
     - serious
     - The column periphery raises VTHR by 1.0 V at 500 ns until the end of the frame, which blocks new decisions and keeps a latched LG.
     - ``cycle`` completes a 3.5 fC charge at 490 ns and at 600 ns and counts an error when the value decoded with its gain bit misses by more than 2% of range.
   * - B2
     - The extracted rows (gain, ENC, settling) are held only on schematics, so a layout slip that adds capacitance to C_H would go unseen.
     - serious
     - Not built yet. The core (csa and cds) must be drawn and run in a configuration of kind analog with the gain, noise and settle testbenches on the extracted netlists, at the same corners and limits.
     - Listed on the pending list until that configuration passes.
