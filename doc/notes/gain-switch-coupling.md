# Wiring coupling at the gain switch

The first drawn csa lost most of the pre-charging's benefit. In the schematic the half-width dummies take back the gain switch's gate charge, because IN and CLF are joined once the switch closes. The wiring added coupling that did not cancel: LG reached IN and CLF through 0.11 fF in all, LG_B through 0.20 fF, so a forced switch put -0.30 fC on the joined node. pedestal_step fell from 34.7 dB on the schematic to 21.2 dB at typ and 17.6 dB at slow_cold, in `signoff sim signoff/pixel.toml pedestal` with the extracted csa.

The dummies' columns now leave sideways under a VSS plate, LG_B crosses under the switches on Metal1 behind a VSS wall, and the VSS Metal4 shield covers the switch row. Each phase line now couples 0.023 to 0.029 fF into IN and into CLF, and the two sums differ by 0.004 fF. With the rerouted csa pedestal_step is 27.0 to 40.1 dB over the four corners (laurel-frontend, Results).

C_L and C_H, side by side 0.6 um apart, first coupled IN to CLF by 0.34 fF through their bottom plates, which adds to the feedback through C_L in high gain. A VSS Metal5 strip between the plates brought it to 0.10 fF, and hg_gain at slow rose from 159.9 to 165.2 mV/fC.

Magic couples metal edges up to 8 um apart on the same layer and between layers, so a phase line 2 to 3 um from IN still adds tens of aF. A VSS piece that has come loose passes LVS, so nets named after coordinates in the extracted netlist are worth a look.
