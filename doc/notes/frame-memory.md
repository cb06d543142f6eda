# Frame memory through SF1

With SH closing at 380 ns, 10 ns before the clamp released A, B still carried the last frame's value when the baseline was taken. SF1 carried extra current while B recovered, and its changing gate-source voltage coupled onto A after the clamp opened. An empty frame after 21.9 fC read 5.0 mV low at COL at typ, about 159 electrons in high gain, in the cycle run of the review of the first schematic pixel.

SH now closes at 150 ns, and B is back on the baseline within 20 to 46 ns while the clamp still holds A. The cycle testbench reads empty frames after 0.5 fC, 10 fC and 21.9 fC against an empty frame after an empty one and counts an error beyond 20 electrons. The worst of the three is 0.6 to 1.7 electrons over the four corners in `signoff run signoff/pixel.toml` with the extracted core (laurel-frontend, Results).

The 5.0 mV figure was taken while the bias lines were still slewing from a poor operating point (see the note on bias settling), so part of it came from the testbench and not from the pixel.
