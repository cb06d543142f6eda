# laurel-frontend

laurel-frontend is the pixel front end of an integrating soft X-ray imager read at the 1 MHz pulse rate of a free-electron laser. A charge-sensitive amplifier integrates the sensor charge on a small feedback capacitor C_H, and a latching comparator adds C_L when the output crosses a threshold, so one frame covers single photons and 21.9 fC (500 keV). The far plate of C_L is held at V_PRE while the CDS stage stores the baseline (correlated pre-charging), so the gain switch leaves no pedestal step. A CDS stage, a sample-and-hold and a source-follower column driver follow, and the gain bit is held with the value.

The design carries the published 150 nm pixel ("Design of ePixM, a fully-depleted monolithic CMOS active pixel sensor for soft X-ray experiments at LCLS-II", sections 4 and 5) into IHP SG13G2 on sg13_hv devices at 3.0 to 3.6 V and -20 to 60 C. The 1.2 V devices cannot hold the low-gain swing, so the analog runs on the 3.3 V devices. SG13G2 has no high-resistivity substrate, so the sensor diode is a testbench model of 70 fF with a charge source.

```
            C_H                 C_L        precharge
        +--||--+          +----||----+--/ BLINE --- VPRE
        |      |          |          |
 IN ----+-[csa]+---- OUT -+  CLF ----+--/ LG (gain switch, in csa)
 70 fF  |  RST-/          |
 + Q    |                 +--[comparator]-- LG --/ SH -- GH --> GCOL
        |                 |     VTHR, RST, FORCE
 INJ ---+ (C_inj)         |
                          +--||-- A --[SF1]--/ SH --+-- B --[SF2]--/ SEL -- COL (1 pF, sink)
                            C_CDS  |                |
                            CDSG -/ VREF           C_B
```

## Blocks

| Block | Source | Contents |
|---|---|---|
| csa | `cells/csa.sch` | NMOS input (16/0.6 um, 8.5 uA), NMOS and PMOS cascodes, PMOS load, C_H (3.6 fF), C_L (16 fF), 86 fF on OUT for the noise bandwidth, reset switch, gain switch with half-width dummies |
| comparator | `cells/comparator.sch` | NMOS pair against VTHR, class-A output, M_FB latch through the tail, FORCE, RST clear, buffered LG |
| precharge | `cells/precharge.sch` | minimum switch from CLF to VPRE driven by BLINE |
| cds | `cells/cds.sch` | C_CDS (300 fF), clamp to VREF, PMOS follower SF1 (4 uA) in its own well, CMOS S/H, C_B (100 fF) |
| readout | `cells/readout.sch` | NMOS follower SF2 and select switch to COL, buffered LG sampled onto GH with SH, GCOL pull-down, C_inj (3 fF) |
| pixel | `cells/pixel.sp` | SPICE top that joins the blocks and holds the estimated wire loads |

The pixel's ports are IN, COL, GCOL, RST, BLINE, CDSG, SH, SEL, FORCE, TP, VTHR, VPRE, VREF, VBP, VCASP, VCASN, VBN, VBSF, VDD and VSS. `pixel_nodes` in the same file is the same circuit with OUT and CLF brought out, for testbenches that probe or hold them. Biases come from the column periphery, which `benches/fixture.sp` stands in for: ideal currents into diode-connected masters, a replica csa held in reset for V_PRE, and V_THR = V_PRE + 0.7 V.

## Frame

A frame is 1000 ns. Phases swing 0 to VDD through 1 kOhm with 1 ns edges.

| Phase | From (ns) | To (ns) | Asserted |
|---|---|---|---|
| reset | 0 | 100 | RST, BLINE, CDSG |
| baseline | 100 | 390 | BLINE until 388 (until 100 with pre-charging disabled), CDSG until 390, SH from 380 |
| signal | 390 | 800 | SH until 800; the charge arrives at 410 to 412; VTHR raised by 1.0 V from 500 |
| hold and readout | 800 | next SH | B and GH held; SEL at 900 to 1000 |

SH closes at 380 ns, while the clamp still holds A, because closing it with A floating disturbed OUT through SF1. VTHR is raised at 500 ns so that no decision comes too late for B to settle. Both are described in `doc/notes/`. T_CDS, from CDSG falling to SH opening, is 410 ns.

## Results

Figures come from the schematic with estimated wire loads, from the run `signoff run signoff/pixel.toml` at the corners of the configuration (typ: tt, 3.3 V, 27 C; slow: ss, 3.0 V, 60 C; slow_cold: ss, 3.0 V, -20 C; fast: ff, 3.6 V, -20 C). Noise is an estimate from .noise weighted by the CDS function 4 sin^2(pi f T_CDS), plus the sampled kT/C terms, because ngspice has no periodic noise analysis. No layout has been drawn yet, so no figure is from an extracted netlist.

| Row | Limit | Typical | Worst over corners |
|---|---|---|---|
| pixel_cycle_typ, pixel_cycle (errors) | 0 | 0 | 0 |
| supply_current (uA, SEL window) | at most 20 | 18.1 | typical only |
| hg_gain (mV/fC at COL) | 140 to 230 | 194.7 | 175.8 (slow) to 217.6 (fast) |
| hg_enc (electrons, estimate) | at most 40 | 33.9 | 35.5 (slow) |
| lg_range (fC) | at least 21.9 | 30 | 30 |
| lg_inl (% of range) | at most 2 | 0.75 | 0.75 (typ) |
| pedestal_step (dB) | at least 20 | 40.6 | 36.3 (slow) |
| switching_spread (sigma/mean, 30 samples) | at most 0.05 | slow only | 0.012 (slow) |
| cds_settling (ns) | at most 200 | slow corners only | 162.6 (slow) |
| csa_stability (degrees) | at least 45 | 84.7 | 84.2 (fast) |
| hg_enc_stretch (electrons) | at most 20 | 33.9 | 35.5, not met (stretch) |
| lg_enc_stretch (electrons) | at most 150 | 96.7 | 101.7 (slow) |

The low-gain range is the largest charge the linearity testbench applies (30 fC), so the range reaches at least that. The model, the sequencer and the layouts are not built yet, and their rows are on `signoff/pending`.

## Use

The project needs `signoff`, the sign-off tool installed on these machines, together with ngspice, xschem, tclsh and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. Today `signoff run` ends `SIGNOFF OPEN`, because the rows on `signoff/pending` are not met yet.

| Command | What it does |
|---|---|
| `make typ` | the cycle testbench at typical: errors, gain, pedestal, switching point, supply current |
| `make check` | netlists, tcltest cases and `signoff run` on every configuration in `signoff/`, then the pending list (what CI runs) |
| `make corners CORNER=slow VDD=3.0 TEMP=60` | every testbench at one corner, with optional supply and temperature |
| `make mc` | the switching-point testbench over 30 mismatch samples at slow |
| `make test` | the tcltest cases of the measurement code |

## Testbenches

Each testbench is an ngspice deck in `benches/` that writes its waveforms, and a Tcl script in `scripts/` that prints its figures.

| Testbench | Figures | Method |
|---|---|---|
| cycle | errors, idd_ua, hg_mv_fc, pedestal_mv, q_sw_fc, p_mv | eight frames from power-up: empty, 0.5 fC, empty, 10 fC, empty, a ramp through the switching point, and 3.5 fC completed just before and after VTHR rises. Errors count wrong gain bits read on GCOL, steps outside their windows, a ghost after a low-gain frame, a latch not cleared by reset, and a value that does not decode to its charge with its gain bit |
| gain | hg_mv_fc | slope of COL over frames of 0.2 to 1.0 fC; a frame with its gain bit set fails the testbench |
| noise | enc_e, enc_lg_e | .noise of B in the signal phase held static, weighted by the CDS function; IN and CLF are held by noiseless 100 GOhm resistors and A by a replica clamp at 10 pA |
| linearity | range_fc, inl_pct | frames of 0.25 to 30 fC; line fitted to the low-gain frames up to 21.9 fC |
| pedestal | suppression_db | two pixels, pre-charging running and disabled, FORCE at 500 ns in two frames in a row, steps against unforced frames |
| swpt | q_sw_fc | 1.3 fC, then a slow ramp to 3.0 fC with VTHR fixed; charge at the flip |
| settle | time_ns | from SH closing (380 ns): 21.9 fC after an empty frame, 0.25 fC after 21.9 fC, 1.5 fC after 0.25 fC |
| loop | pm_deg | closed-loop AC in both gains with the CDS clamped and released; a capacitive feedback network fitted to V(IN) and V(OUT) gives the loop gain |

The switching point of the cycle testbench comes from a faster ramp and includes the comparator's delay, so it reads 0.2 to 0.6 fC above the swpt figure.

## Folders

`cells/` schematics and the SPICE top, `benches/` decks and the fixture, `scripts/` Tcl measurements, `tests/` tcltest cases (`cases/` inputs written here, `faults/` planted faults), `signoff/` configuration, limits and pending list, `doc/` design review and notes.
