# Test pulse polarity

The first sequencer raised TP at clock 41, with the detector's charge, and lowered it at clock 90. C_inj sits between TP and IN, so a rising TP pushes C_inj VDD of positive charge into IN, and the inverting CSA drives OUT down. The detector removes charge from IN and drives OUT up. A test-pulse frame therefore read about -9.9 fC in the model, and its falling edge came after SH had opened, so it never reached B.

TP now rises with the frame, while RST holds the CSA, and falls at clock 41. The fall injects C_inj VDD of signal charge, which the sequencer's testbench decodes within 2% of 21.9 fC in low gain.

The cycle testbench drives TP the same way in its last frame and decodes that frame with its own gain bit. With csa and cds extracted it read 10.02 fC at typ, 9.95 fC at slow, 9.95 fC at slow_cold and 9.91 fC at fast. On the extracted tile it reads 11.32 fC at typ, 11.13 fC at slow, 11.12 fC at slow_cold and 11.34 fC at fast (cycle testbench of `signoff run signoff/pixel.toml`), about 13% above C_inj VDD. The drawn readout's C_inj has a TopMetal1 plate of the 1.64 um minimum width over a 1.37 um MIM, which overhangs the TP plate by 0.31 fF, and the tile adds 75 aF more from TP to IN, so TP couples 0.38 fF to IN beyond the MIM. The test pulse's charge is therefore C_inj VDD plus that coupling times VDD, and its calibration takes the extracted figure.

The first figures are from the model on nominal parameters in the sequencer's testbench, `tclsh scripts/seq_sim.tcl` on the first and the corrected table.
