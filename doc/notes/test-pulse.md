# Test pulse polarity

The first sequencer raised TP at clock 41, with the detector's charge, and lowered it at clock 90. C_inj sits between TP and IN, so a rising TP pushes C_inj VDD of positive charge into IN, and the inverting CSA drives OUT down. The detector removes charge from IN and drives OUT up. A test-pulse frame therefore read about -9.9 fC in the model, and its falling edge came after SH had opened, so it never reached B.

TP now rises with the frame, while RST holds the CSA, and falls at clock 41. The fall injects C_inj VDD of signal charge, which the sequencer's testbench decodes within 2% of 21.9 fC in low gain.

The cycle testbench drives TP the same way in its last frame and decodes that frame with its own gain bit. On transistors it reads 10.02 fC at typ, 9.95 fC at slow, 9.95 fC at slow_cold and 9.91 fC at fast, in the cycle testbench of `signoff run signoff/pixel.toml` (csa and cds extracted).

The first figures are from the model on nominal parameters in the sequencer's testbench, `tclsh scripts/seq_sim.tcl` on the first and the corrected table.
