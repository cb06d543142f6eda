# Overflow device on IN

Far beyond full scale the feedback capacitors saturate and the rest of the charge lands on the roughly 137 fF of IN, which then falls below ground. From about ten times full scale the n+ junctions of the switches on IN and CLF would forward-bias, and in silicon that current is electrons injected into the substrate, which the neighbours' IN, CLF and A collect. ngspice shows none of that, so the testbench counts IN or CLF below -0.3 V as an error instead.

M11 in csa is an NMOS (1/0.45 um) from VDD to IN with its gate on the new bias line VOF. VOF is the gate voltage of a diode-connected master (1/4 um at 1.2 uA, with 10 pF to VSS, in the fixture's `overflow_bias`). At the reset level of IN (0.70 V at slow) M11 is held off by about 0.25 V below its own threshold and leaks 0.42 pA at ss, 60 C, within the 1 pA that IN may take. With IN at -0.3 V it carries 61 uA at slow, more than the 55 uA of 50 or 500 times full scale delivered over 20 or 200 ns. Gating M11 from VBN itself was tried first: a 1 um device carried only 42 uA at -0.3 V at slow, and a device wide enough for 55 uA would have added more than 1 fF to IN. A second device on CLF does not help, because in a 20 ns delivery IN reaches its lowest level before the comparator has closed the gain switch.

At fast silicon and 60 C, which no corner of CI covers, IN's reset level falls while VOF's master tracks a longer device, and M11's leakage into IN is far above 1 pA, highest at 3.6 V. It adds shot noise that the CDS does not remove to the high-gain ENC, and near full scale, where IN dips under the charge, it takes charge from the low-gain output. It grows steeply with VOF, so VOF must not be set above what this master gives. The leakage there is neither in a testbench yet nor measured on the tile; `make crossings` runs ff at 3.0 V and 60 C, and no run covers ff at 3.6 V and 60 C.

## Over-range frames

The cycle testbench runs two empty frames, then 10, 50 and 500 times 21.9 fC delivered over 20, 20 and 200 ns, each followed by an empty frame. It prints the lowest V(IN) and V(CLF) of each over-range frame and how far the empty frame after it reads from the empty frame after an empty one.

| Corner | Lowest IN, 10x (V) | 50x (V) | 500x (V) | Next frame after 10x, 50x, 500x (e-) |
|---|---|---|---|---|
| typ | 0.095 | -0.192 | -0.193 | 14.0, 14.0, 14.2 |
| slow | 0.057 | -0.263 | -0.264 | 9.8, 9.5, 9.3 |
| slow_cold | 0.090 | -0.182 | -0.183 | 5.5, 5.2, 5.0 |
| fast | 0.141 | -0.108 | -0.109 | 18.1, 18.9, 20.4 |

These come from the cycle testbench of `signoff run signoff/pixel.toml` on the extracted tile. CLF follows IN only in the 200 ns delivery, once the gain switch has closed. Before the tile, with every block as a schematic (`signoff sim signoff/pixel.toml cycle --corner CORNER --schematic`), the lowest IN was the same to 1 mV.

The empty frame after an over-range frame reads 5.0 to 20.4 e- from the reference on the tile, against the 1 e- asked for, and about as far after 10 times full scale as after 500 times. On the schematic it read 0.3 to 1.7 e-. Rerunning the schematic's deck at typ with reltol at 1e-5 and 1e-6 gave the same difference, so it is not the simulator's tolerance. Two mechanisms carry it. The fixture's bias lines are kicked when OUT falls 2.6 V at the next reset, through the devices' overlap capacitance, and their 1 uA to 8.5 uA masters on 10 pF are still recovering through the CDS window (VBN 126 uV, VBSF 152 uV and VCASN 65 uV off at 389 ns of the next frame at typ on the schematic; a VBP master ten times stronger removed its part). On the tile, COL, which an over-range row leaves above 2 V, still falls through the 5 uA sink at 5 mV/ns into the next frame's CDS window, and couples into IN (4.7 aF) and the other nodes. Both belong to the column's drivers and its COL pull-down. The miss is counted in the testbench's `overrange_misses`, apart from its errors, and stands on the pending list.

## Layout

M11 is drawn from the kit's generator right above the left end of the IN bar in `layout/csa.tcl`. Its source column continues M6's IN column up from the bar, so IN reaches it through 0.3 um of Metal1. The PMOS row's NWell is notched around it to keep 0.62 um from its diffusion. The drain lands on the VDD tie rail and splits it, and the rail's left part is joined again by a Metal2 bridge above the gate. VOF leaves the gate upwards on Metal3 to the top edge (x = 5.33 um), under the VSS Metal4 shield, and runs beside neither IN nor CLF. The outline stays 18.78 by 10.70 um (200.95 um^2).

| Capacitance on IN | fF | Run |
|---|---|---|
| wiring, layout before M11 | 7.42 | `signoff extract signoff/csa.toml csa` on a copy with the schematic of that time |
| wiring, layout with M11 | 7.60 | the same, of which 0.07 more to VDD, 0.05 to VOF and 0.07 more to VSS |
| M11's source junction and overlap | 0.68 | ngspice AC into IN at 0.9 V, typ, M11 alone with the extracted as and ps and VOF from overflow_bias |
| added by M11 | 0.86 | |

csa_loop_drawn is 89.4 to 90.2 degrees over the four corners (worst at fast) in `signoff run signoff/csa.toml`, as before.

The planted fault `tests/faults/csa_out_along_in.patch` now takes OUT back along the IN bar only as far as M11, 7.9 um instead of 9.1 um. It couples IN to OUT by 2.02 fF instead of 2.30 fF in the extraction, and the gain testbench on the faulted csa reads 131.5 mV/fC at slow against the 140 mV/fC limit (`signoff sim signoff/pixel.toml gain --corner slow` in a copy of the project with the patch applied).
