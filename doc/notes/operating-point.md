# Operating points that ngspice could not find

Three testbench setups left ngspice without a usable operating point.

- With SH low at time zero, B and GH were connected only through off switches. Gmin and source stepping failed and ngspice fell back to a transient operating point. SH is now high from time zero to 800 ns in the first frame, so B and GH track their drivers at the operating point.
- In the static noise and loop testbenches the comparator has two DC states, and ngspice found the latched one, which puts C_L in the feedback of the high-gain cases. Nodesets did not hold it. These testbenches now bias the comparator's VBN at VDD in the high-gain cases, so the class-A sink leaves only the unlatched state. The comparator carries no signal in these analyses.
- With the clamp open, A has no DC path. At 60 C it drifted until the high-gain transfer vanished. CDSG now sits at the gate voltage of a replica clamp passing 10 pA, which makes the clamp a resistor of a few GOhm. Its noise and its high-pass corner are far below the CDS band.

Figures are from the schematic, in runs of `signoff sim signoff/pixel.toml` with the noise testbench at the corners named.

## Main devices in the signal phase

An operating point taken from a transient of the whole pixel at 450 ns into an empty frame, on the schematic (`make netlists`, a deck of the cycle testbench's netlist at typ, slow and slow_cold, run by hand with ngspice), gives these figures. Vds - Vdsat is negative for a device in triode.

| Device | gm/Id (1/V) typ | slow | slow_cold | Vds - Vdsat (V) typ | slow_cold | Id (uA) typ |
|---|---|---|---|---|---|---|
| csa input M1 | 19.9 | 18.0 | 22.4 | 0.27 | 0.27 | 6.19 |
| csa NMOS cascode M2 | 12.7 | 11.4 | 14.7 | 0.32 | 0.39 | 6.19 |
| csa load M3 | 0.56 | 0.51 | 0.58 | -0.54 | -0.53 | 6.28 |
| csa PMOS cascode M4 | 6.5 | 6.1 | 6.9 | 1.52 | 1.28 | 6.28 |
| cds SF1 | 9.6 | 8.8 | 10.4 | 1.01 | 1.13 | 3.90 |
| cds SF1 current source | 6.2 | 5.6 | 6.7 | 1.90 | 1.51 | 4.02 |
| comparator tail | 8.3 | 7.6 | 8.8 | 0.34 | 0.36 | 0.49 |

The input device is in moderate inversion (the weak-inversion limit of gm/Id is about 30 per volt at 27 C). The csa's load is in triode at every corner: VCASP holds LOAD about 0.67 V below VDD, less than the load's saturation voltage at the master's current, so the load passes about 6.2 uA rather than the 8.5 uA that its master carries. Every row of the pixel was measured with this current, so no figure rests on the 8.5 uA. Putting the load in saturation would raise the CSA's current by about 2.3 uA against a supply row that has 2.8 uA left at typ, so it is left for a change of VCASP together with the supply budget.
