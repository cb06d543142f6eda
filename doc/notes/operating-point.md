# Operating points that ngspice could not find

Three testbench setups left ngspice without a usable operating point.

- With SH low at time zero, B and GH were connected only through off switches. Gmin and source stepping failed and ngspice fell back to a transient operating point. SH is now high from time zero to 800 ns in the first frame, so B and GH track their drivers at the operating point.
- In the static noise and loop testbenches the comparator has two DC states, and ngspice found the latched one, which puts C_L in the feedback of the high-gain cases. Nodesets did not hold it. These testbenches now bias the comparator's VBN at VDD in the high-gain cases, so the class-A sink leaves only the unlatched state. The comparator carries no signal in these analyses.
- With the clamp open, A has no DC path. At 60 C it drifted until the high-gain transfer vanished. CDSG now sits at the gate voltage of a replica clamp passing 10 pA, which makes the clamp a resistor of a few GOhm. Its noise and its high-pass corner are far below the CDS band.

Figures are from the schematic, in runs of `signoff sim signoff/pixel.toml` with the noise testbench at the corners named.
