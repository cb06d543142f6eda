# Model reset and column between frames

The first model let OUT return to V_IN during RST with the CSA's high-gain pole (28 ns at typ), so 2.8% of the last frame's pedestal was still on OUT when RST opened, and the column held its last value between selects, so a frame read early in SEL started from the previous frame's level. The model's first frame therefore read 0.3 mV apart from the rest at typ, while the transistors' first two empty frames differ by 0.03 mV, and the sequencer's testbench read 0.0011 fC in an empty frame after 20 fC.

The reset switch closes the loop at unity gain, far faster than the frame's other poles, so the model now takes V_IN at once while RST is asserted. Between selects the model's column falls through the column's 5 uA sink into 1 pF, as COL does in the cycle testbench's waveforms. Both frames now read the same, and the empty frame after 20 fC reads 0.0000 fC.

Figures are from the model with the parameters of `signoff sim signoff/pixel.toml model --corner typ`, run by its frame testbench, and from `tclsh scripts/seq_sim.tcl` with the model on the nominal parameters of the sequencer's testbench.
