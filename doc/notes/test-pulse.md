# Test pulse polarity

The first sequencer raised TP at clock 41, with the detector's charge, and lowered it at clock 90. C_inj sits between TP and IN, so a rising TP pushes C_inj VDD of positive charge into IN, and the inverting CSA drives OUT down. The detector removes charge from IN and drives OUT up. A test-pulse frame therefore read about -9.9 fC in the model, and its falling edge came after SH had opened, so it never reached B.

TP now rises with the frame, while RST holds the CSA, and falls at clock 41. The fall injects C_inj VDD of signal charge (about 9.9 fC at 3.3 V with 3 fF), which the sequencer's testbench decodes within 2% of 21.9 fC in low gain.

Figures are from the model (`model/pixel.sv` with its typed-in defaults) in the sequencer's testbench, `tclsh scripts/seq_sim.tcl` on the first and the corrected table.
