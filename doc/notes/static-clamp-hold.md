# Static testbenches and the noise band's switch

The static testbenches (noise and loop) used to hold A's operating point by putting CDSG where a replica of the clamp passes 10 pA, about 0.9 V. Once the noise band's switch took its gate from CDSG through an inverter that trips near the NMOS threshold, that level left the inverter's output low, so BAND floated in the static signal phase and the 86 fF no longer loaded OUT. The high-gain estimate then read 48.6 electrons at typ against 33.2, on the extracted core of the time with the changed cds put in by hand.

The static testbenches now hold CDSG at 0 V, as in the signal phase, and hold A with a noiseless 100 GOhm resistor to VREF, as they already held IN and CLF. A is inside cds, and an element at the top level reaches it by its flattened name (xpix.xcds.a). With a 1 MOhm resistor in its place, A read 4 uV at the operating point, which shows the connection. The estimate came back to 33.2 electrons on the old netlist.

A second trap came up in the same testbench. ngspice refuses a per-device noise vector with no mechanism suffix (onoise_total_n.xpix.xcds.xm1.nsg13_hv_nmos is shown by display, but let and wrdata reject it), while the vectors of single mechanisms work. The testbench therefore sums each device's mechanisms. Where a mechanism appears twice (flicker), a name resolves to the nonzero vector.

Figures are from the noise testbench's script run on the copies of `signoff sim signoff/pixel.toml noise` decks, before and after the change.
