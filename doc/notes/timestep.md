# Time step too small in one mismatch sample

At the crossing of fast transistors with 3.0 V and 60 C, one of the 30 mismatch samples of the switching-point testbench stopped at 565 ns with "Timestep too small" at VBP, while the comparator was switching. The circuit was not at fault: with abstol raised from 1 pA to 10 pA, or with the trapezoidal method, the same sample ran through. The configuration's ngspice options are now `method=gear reltol=1e-4 abstol=1e-11`. The smallest current that a figure rests on is the 2 nA ramp of the switching-point testbench, and its charge comes from the source's own waveform.

Figures are from the schematic, in runs of `signoff sim signoff/pixel.toml swpt --corner fast --at vdd=3.0 --at temp=60` (all 30 samples ran, sigma/mean 0.013) and at slow (sigma/mean 0.012).

The race frames of the cycle testbench met the same failure at VBP in 3 of 30 mismatch samples at slow (samples 4, 11 and 27) while a comparator decided, two of them with the time step limited to 2 ns and one with it limited to 1 ns. A tighter truncation-error tolerance (`trtol=3`, against ngspice's 7) ran all three frames through at either limit, so every configuration now sets it, and the cycle and linearity testbenches limit the step to 1 ns. Found in `signoff sim signoff/pixel.toml cycle --corner slow --samples 30`, and rerun by hand on the failing decks in their run folders.
