# Held gain bit above the supply

GH, the gain bit held on a small capacitor by the readout's S/H gate, is kicked above VDD when SEL rises, through the gate of the GCOL pull-down that GH drives. The cycle testbench prints the highest level of GH above VDD over its run (gh_over_mv):

| Corner | GH above VDD (mV) |
|---|---|
| typ | 162 |
| slow | 128 |
| slow_cold | 124 |
| fast | 196 |

The junction that this forward-biases is the p+ drain of the S/H gate's PMOS (0.3 by 0.45 um) against its n-well on VDD. The device alone, drain above its well, source, gate and well on VDD, passes 2.1 pA at 100 mV, 20 pA at 163 mV, 74 pA at 200 mV and 2.4 nA at 300 mV at ss and 60 C, the hottest corner:

```
.lib cornerMOShv.lib mos_ss
.temp 60
vdd vdd 0 3.0
vgh gh 0 3.0
xm5 gh vdd vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
.control
foreach over 0.1 0.163 0.2 0.3
  alter vgh = 3.0 + $over
  op
  print i(vgh)
end
.endc
```

At 196 mV the junction passes under 100 pA, which moves the held bit by less than 0.1 mV in the 80 ns of SEL, so the junction stays off and GH is not clamped. The kick is not mended. Figures are from the cycle testbench of `signoff run signoff/pixel.toml`, and the junction from the deck above, run by hand with ngspice and the kit's `.spiceinit`.
