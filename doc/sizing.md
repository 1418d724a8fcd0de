# Sizing study

The sizing study picks every size of the balun and its bias cell, writes them to `sizing/sizes.tcl`, and holds the design's budgets against simulations of the schematic. Both the schematics in `schematic/` and the layout build scripts read that table, so a size is typed once. The study starts from operating-point tables of the kit's devices (the gm/ID method), then settles four choices by simulation, because each of them depends on capacitances that the tables do not hold.

You run it with `make sizing`. It takes about 80 s on one core and writes `build/sizing/report.md`. Every figure below comes from the run of `make sizing` on 2026-12-22, unless a row names another run.

## Running it

| Command | What it does |
|---|---|
| `make sizing` | sweeps, picks, simulation choices, the size table, budgets, mismatch and the halved crossed pair |
| `tclsh sizing/sweep.tcl` | the operating-point tables alone, into `build/sizing/tables/` |
| `tclsh sizing/gmid_check.tcl` | gm/ID of the six balun devices at tt, exit 1 when one is 14 or less |
| `tclsh sizing/balance.tcl` | equations (6) and (7) of the paper against .ac of the balun |
| `make test` | the study's tests (`tests/test_sweep.tcl`, `test_gmid_check.tcl`, `test_balance.tcl`, `test_study.tcl`) among the own tests; the full study is not rerun in CI |

Every ngspice run uses one thread and its own folder under `build/sizing/`, with the kit's `.spiceinit`. A run that fails, prints an error, or lacks a figure stops the study with the folder's name.

The study's inputs are in `sizing/targets.tcl`: the tail current, mirror ratios, the gm/ID margin, the unit sizes of each device, and the candidates that the simulations try. The budgets there are the architecture's. The specification's tuning range and trim headroom are read from the locked `signoff/vva.limits.toml`, and the gm/ID limit from `sizing/gmid_check.tcl`.

## How the sizes are picked

The tables hold gm/ID, ID/W, fT, gds/ID, Cgd/W, Cgg/W, Cdb/W, gmb/gm, Vth and the saturation voltage against VGS, VDS and VSB, for sg13_lv_nmos at L 0.13, 0.5 and 1 um and sg13_lv_pmos at L 1 um, at tt (27 C), ss (85 C) and ff (-40 C).

| Entry | Rule |
|---|---|
| M5, M7 | VGS where gm/ID is 14.3 at their VDS of 0.91 V; M5 is 4 units of 2 fingers of 2 um (16 um) |
| M4, M6 | the same VGS at their own VDS, which gives gm/ID 16.9; the width carries the rest of the tail current |
| M7 units | first from gm7 = gm5 + gs/n with gs the tail's gds, then the count (6, 8, 10 or 12 units) with the least amplitude imbalance in .ac |
| M10, M11 | gm/ID 14.3 at M4's current, VDS 0.54 V, VSB 0.6 V |
| RD4 | first for the load zero at 0.2 GHz, then the length (4 to 16 um) with the most gain at tt that keeps 1.05 times the ss bandwidth budget |
| M8, M9 | gm/ID 8.5 at the tail node, L 1 um, ratio 8 |
| replica MR | M4's current density at M9's current |
| V-to-I MVI, RVI | gm/ID 11 at L 0.5 um; RVI set, from the measured tail current, for 2.3 mA |
| M12, M13 | gm/ID 8 at L 1 um, ratio 2 |
| coupling capacitor | 0.45 dB of loss on the largest input capacitance that .ac shows at tt, ss and ff |
| reference decoupling | gate capacitance on `vcm` at a tenth of the decoupling |
| Cs | the count (0 to 10 units) with the least worst phase error of the balun alone and of the tile at maximum gain, over tt, ss and ff |
| trim DAC taps | the smallest LSB at or above 1.2 times six sigma of the null over 13 codes, with code 16 exactly at 0.7 V |

The reason for the high gm/ID of M4 and M6 is worth knowing. M5 and M7 share M4's VGS, but their drains sit at `vdd`, and at L 0.13 um the extra VDS raises their current density, so their gm/ID is about 2.6 lower than M4's. Holding M5 and M7 above 14 therefore puts M4 and M6 at about 16.9.

## Sizes

| Device | Size | Current at tt |
|---|---|---|
| M4, M6 | 256 um / 0.13 um (2 units of 32 fingers of 4 um) | 998 uA |
| M5 | 16 um / 0.13 um (4 units of 2 fingers of 2 um) | 90 uA |
| M7 | 40 um / 0.13 um (10 units of 2 fingers of 2 um) | 224 uA |
| M10, M11 | 160 um / 0.13 um (2 units of 16 fingers of 5 um) | 998 uA alone, 499 uA at maximum gain |
| RD4 | one rppd bar 0.5 x 8 um, 4.2 kohm | |
| M8 | 320 um / 1 um (8 units of 8 fingers of 5 um) | 2.31 mA |
| M9 | 40 um / 1 um | 286 uA |
| MR (replica) | 72 um / 0.13 um | 286 uA |
| MVI | 20 um / 0.5 um, source resistor one rppd bar 1 x 6.8 um | 142 uA |
| M12, M13 | 64 um and 128 um / 1 um (PMOS) | 142 and 286 uA |
| Cs | 5 units of 5 x 5 um cap_cmim, 192 fF | |
| coupling capacitor | 268 units, 10.3 pF | |
| reference decoupling | 163 units, 6.2 pF | |
| common-mode divider | three rppd bars 0.5 x 20 um, 0.8 V | 38 uA |

The currents of M4 to M7, and of M10 and M11 alone, come from the operating point that `tclsh sizing/gmid_check.tcl` wrote to `build/sizing/gmid/run.log` on 2026-12-22. The auxiliary pair's unit is narrow, two fingers of 2 um, so that M5 and M7 both come in even unit counts, because the quad draws each of them as two diagonal halves.

## Budgets

The balun alone is one balun with its bias cell and the input network, control at 0.7 V. The tile is two baluns with crossed outputs and VB5 from an ideal source. Each output carries the specification's 200 fF and 70 fF for the detector input and the wiring until the tile is extracted.

| Budget | Value | tt | ss | ff | Closes |
|---|---|---|---|---|---|
| single-ended maximum gain, dB | -4 or more at tt | -4.47 | -4.76 | -3.75 | no |
| coupling loss, dB | 0.5 or less | 0.40 | 0.35 | 0.47 | yes |
| bandwidth at maximum gain, GHz | 2.5 or more at ss | 3.04 | 2.64 | 3.39 | yes |
| balun alone, phase error, deg | 2.5 or less | -2.21 | -3.58 | -1.32 | no |
| tile at maximum gain, phase error, deg | 2.5 or less | 2.89 | 2.17 | 3.11 | no |
| balun amplitude imbalance, dB | 0.3 or less | 0.03 | -0.03 | -0.07 | yes |
| balun current, mA | 2.8 or less at tt | 2.78 | 2.37 | 3.27 | yes |
| tail node over M8's saturation voltage, V | 0.1 or more at ss | 0.086 | 0.050 | 0.121 | no |
| output over M4's drain need, V | 0.15 or more at ss | 0.22 | 0.22 | 0.23 | yes |
| gds/ID of M8, 1/V | 0.2 or less (superseded) | 0.42 | 0.46 | 0.43 | no |
| supply current at minimum gain, mA, baluns with bias and divider | 7 or less at ff | 5.51 | 4.70 | 6.49 | yes |
| tuning range at the best code and its neighbours, dB | specification 20 | 31.7 | 27.7 | 35.5 | yes |
| best code | specification 2 to 29 | 16 | 16 | 16 | yes |

The bandwidth is taken against the passband's peak, not against the gain at 1 GHz. The supply current here lacks the trim DAC and the detector, which must fit in the 0.5 mA left under the ff budget. The trim DAC's divider takes about 0.17 mA of it (doc/trim_dac.md).

### Budgets that do not close

- **Phase error, 2.5 deg.** Balun B's M4 is off at maximum gain, but its Cgd still feeds `in` into `outp`. Against balun A's signal current this term is 5.1 deg at tt (5.6 deg predicted from the tables), not the 3.4 deg that the plan took at gm/ID 14, because M4 sits at gm/ID 16.9 (see above). The tile at maximum gain therefore reads about 5.1 deg above the balun alone, and no Cs puts both within 2.5 deg. With Cs at 5 units the worst is 3.6 deg (balun alone at ss) against the specification's 5 deg.
- **Maximum gain, -4 dB.** -4.47 dB at tt and -4.76 dB at ss, against the specification's -6 dB. The loads must sit at gm/ID above 14 at M4's current, which makes their (gm + gmb + gds)/ID high, and RD4 beyond 8 um adds under 0.15 dB while costing ss bandwidth.
- **Tail margin, 0.1 V at ss.** 0.050 V. A higher common mode or a wider M8 raises it, but both take the replica out of saturation at ff and 85 C, which raises the mirror's error there. Those trials were made while the study was written and are not repeated by `make sizing`. The tail's gds is balanced by M7 instead (see the design review's third finding).
- **gds/ID of M8, 0.2 per volt.** 0.42 to 0.46. The third review found this budget out of reach at the tail node's voltage and replaced it with the balance by M7. The row is printed for the record.

## Predictions against simulation

The study predicts each budget from the tables before it simulates. The gain model puts balun A's current gm4/2 into two loads at half current (gm + jwCgs)(G + jwCgd)/(G + jw(Cgs + Cgd)) + gmb + gds, with M4's gds and the whole node capacitance, behind the coupling divider and the 50 ohm source.

| Figure at tt | Predicted | Simulated |
|---|---|---|
| tail node, V | 0.301 | 0.296 |
| output common mode, V | 0.655 | 0.654 |
| tail node over M8's saturation voltage, V | 0.087 | 0.086 |
| maximum gain, dB | -4.45 | -4.47 |
| bandwidth, GHz | 2.34 | 3.04 |
| coupling loss, dB | 0.61 | 0.40 |
| off balun's phase term, deg | 5.58 | 5.10 |
| supply current at minimum gain at ff, mA | 6.36 | 6.49 |
| trim sensitivity, change of balun A's gm4, %/mV | 0.206 | 0.183 |

The table-based input capacitance (749 fF) overstates the simulated one (545 fF), mostly through the off balun's gate capacitance, so the coupling capacitor is sized from the simulation. The model's bandwidth is low by a fifth, since it leaves out the loads' gate resistance at high frequency.

## Extracted balun against the study

`bench/balun.sp` runs one extracted balun fed by one extracted bias cell, control at 0.7 V, 270 fF on each output. Its gates are driven from a 50 ohm source at the common mode and its reference gates sit on an ideal source, so that the input network is left out. The table holds that bench on the schematics and on the netlists extracted with R and C (`signoff sim signoff/vva.toml balun --corner C`, with and without `--schematic`, on 2026-12-22), beside the study's balun alone, which carries the input network.

| Figure | Corner | Study | Bench, schematic | Bench, extracted | Extracted less schematic |
|---|---|---|---|---|---|
| phase error, deg | tt | -2.21 | -2.18 | +1.34 | +3.53 |
| | ss | -3.58 | -3.53 | +0.68 | +4.21 |
| | ff | -1.32 | -1.30 | +1.42 | +2.72 |
| amplitude imbalance, dB | tt | 0.03 | 0.08 | -0.29 | -0.38 |
| | ss | -0.03 | 0.02 | -0.43 | -0.44 |
| | ff | -0.07 | 0.00 | -0.33 | -0.33 |
| gain from the gates to the worse output, dB | tt | | -1.76 | -2.44 | -0.68 |
| | ss | | -2.12 | -3.02 | -0.91 |
| | ff | | -0.93 | -1.65 | -0.71 |
| balun current (tail), mA | tt | 2.31 | 2.31 | 2.20 | -4.7 % |
| tail over eight times two thirds of the bias cell's current, % | tt | | +1.15 | -0.97 | |
| | ss | | +1.03 | -0.62 | |
| | ff | | +1.28 | -1.53 | |

The study's phase and imbalance are met by the schematic within 0.05 deg and 0.07 dB, where the two benches differ only in the input network. The extracted balun moves by 3 to 4 deg towards positive phase, lies 0.3 to 0.4 dB off in amplitude, and loses 0.7 to 0.9 dB of gain. The phase error stays within the specification's 5 deg at every corner (row balun_phase_error), and it now has the opposite sign to the schematic's, so that the tile's off-balun term (about +5 deg) adds to it instead of cancelling. The imbalance is over its 0.3 dB budget at ss and ff.

Most of the difference comes from the wiring of the tail node and the outputs. Every via cut in the kit's extraction is 9 to 20 ohm, while each output node is only about 100 ohm at 1 GHz. The first drawing of the cell had one or two cuts at each junction, and on an earlier form of this bench, with the input network, its phase moved by +6.4 deg from the schematic and its tail current fell by 11 %. Arrays of cuts, a Metal5 plate over the tail node from M8 to the main pair, and wider source and signal tracks brought it to the figures above. A Metal5 plate over both of the main pair's source tracks, tried once, moved the phase by -0.2 deg and the imbalance by -0.05 dB at tt and was not kept, so the part of the wiring that sets the rest is not found yet. With the off balun's term of about +5 deg, the extracted tile at maximum gain would read near +6.5 deg, so Cs must be chosen again on the extracted balun (design review, P4). The tail's ratio column takes M9's current as two thirds of the bias cell's, which holds only as far as the 1:2 PMOS mirror does (about 1 % on the schematic), and the extracted V-to-I cell gives 2.6 % less reference current than the schematic.

## Trim DAC

VB5 comes from an R-2R ladder between two taps of a divider of equal rppd bars from `vdd`. The study finds the null of each of 40 fixed-seed mismatch samples of the tile at tt (seeds 1 to 40) by sweeping VB5 with an ideal source.

| Figure | Value |
|---|---|
| null offset, mean | -0.25 mV |
| null offset, sigma | 4.98 mV |
| null offset, worst of 40 | -11.5 mV |
| divider bars, top, middle, bottom | 9, 2, 13 |
| taps at 1.2 V | 0.650 and 0.750 V |
| LSB | 3.125 mV |
| six sigma | 9.6 codes, so the best code stays within codes 6 to 26 |
| null at ss, -40 C, 1.14 V, ratiometric controls | code 16.00 |
| null at ff, 85 C, 1.14 V, ratiometric controls | code 16.00 |

Both taps and `vctrl` follow `vdd`, so the null stays at code 16 at 1.14 V. The trim moves balun A's gm4 by 0.183 % per mV, so one LSB is 0.57 % of gm4. The cell that draws this divider and its ladder, with its measured steps, is described in doc/trim_dac.md.

## gm/ID of the balun devices

`sizing/gmid_check.tcl` reads gm/ID of M4, M5, M6, M7, M10 and M11 from the operating point of the balun schematic at tt with its control at 0.7 V, and fails when any of them is 14 or less. `tests/test_gmid_check.tcl` runs it and holds M4's figure against a hand calculation, the finite difference of ID over plus and minus 5 mV of VGS of a lone device at M4's bias.

| Device | gm/ID at tt |
|---|---|
| M4, M6 | 16.86 |
| M5, M7 | 15.04 |
| M10, M11 | 14.38 |

These come from `tclsh sizing/gmid_check.tcl` on 2026-12-22. M10 and M11 hold the least margin, 0.38. The check covers tt only. At ff, 85 C and 1.14 V, a crossing of the specification's ranges, M5 and M7 fall to 13.5 and the loads to 12.9 (see Crossings).

## Balance equations

`sizing/balance.tcl` reads the balun's operating point at tt and predicts the ratio and the phase of `outp` against `outn` at 1 GHz in two ways. The first is equations (6) and (7) of the paper (Section 2.3) as printed, with a table in the code that maps the paper's symbols to this balun, where the paper's gm5 stands for the reference side (gm5 + gm6) and its gm6 for the input side (gm4 + gm7). The second is the extended form, a nodal model of the tail node and both outputs with the Cgd feedthrough and every device's full charge matrix. `tests/test_balance.tcl` holds the extended form against .ac within 0.5 dB and 1 deg, and checks that an exchanged output or a doubled tail admittance fails that comparison.

| Prediction at tt | Ratio, dB | Phase, deg | Error, dB | Error, deg |
|---|---|---|---|---|
| equations (6) and (7) as printed | +0.261 | -9.21 | +0.230 | -7.00 |
| nodal, two-terminal capacitances | +0.030 | -2.85 | -0.001 | -0.64 |
| extended | +0.031 | -2.21 | 0.000 | +0.002 |
| .ac | +0.031 | -2.21 | | |

The printed equations miss by 7 deg, because they leave out the feedthrough of M4's Cgd, which the paper neglects. That case is a listed miss (`misses:balance:printed_vs_ac`). Two-terminal capacitances alone still miss by 0.64 deg, since the drain charge of each device also answers its gate, so the extended form uses the charge matrix. RD4 is read from the kit's DC resistance, which includes the bar's heads.

## Crossings

The locked corners pair ss with 85 C and ff with -40 C. The study also runs the balun and the tile at the crossings that the specification's ranges allow, outside CI: ss at -40 C and 1.14 V (ss_cold), ff at 85 C and 1.14 V (ff_hot), ss transistors with fast passives at -40 C and 1.14 V (ss_bcs), and ff transistors with slow passives at 85 C (ff_wcs).

| Figure | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| balun current, mA | 1.84 | 3.23 | 2.13 | 3.05 |
| tail node over M8's saturation voltage, V | 0.038 | 0.079 | 0.025 | 0.126 |
| output over M4's drain need, V | 0.24 | 0.17 | 0.24 | 0.19 |
| replica over its saturation voltage, V | 0.175 | -0.061 | 0.190 | -0.101 |
| gm/ID of M5 and M7 | 19.2 | 13.5 | 18.3 | 13.8 |
| gm/ID of M10 and M11 | 18.2 | 12.9 | 17.4 | 13.1 |
| balun alone, phase error, deg | -3.41 | -1.44 | -2.66 | -2.08 |
| maximum gain, dB | -4.00 | -5.02 | -3.99 | -4.92 |
| bandwidth, GHz | 2.40 | 3.34 | 2.68 | 3.13 |
| tile at maximum gain, phase error, deg | 2.51 | 3.58 | 2.76 | 3.10 |

Every specification row that the schematic can show still holds at the crossings, but three budgets do not. At ss_cold the bandwidth is 2.40 GHz, under the 2.5 GHz budget and over the specification's 2 GHz. At ff and 85 C the replica leaves saturation, and M5, M7 and the loads fall below gm/ID 14. The tail margin is smallest at ss_bcs. These cases stay with the crossing run (`plan:run:crossings`), which runs each block's bench there once the blocks are drawn.

## Crossed pair at half width

The planted fault halves the finger width of M5 and M7. The study runs the tile with that change and nothing else.

| Corner | Range, full width | Range, half width |
|---|---|---|
| tt | 31.7 dB | 25.2 dB |
| ss | 27.7 dB | 22.9 dB |
| ff | 35.5 dB | 25.8 dB |

The halved pair leaves the range above the specification's 20 dB at every corner. Halving it removes half of M7's surplus over M5, which balances the tail's conductance (about 1 mS at tt, from the tables). The half that is left over is about 2.5 % of gm4 + gm7 (20 mS), and it adds in quadrature to the balun's own phase error of 2.2 deg (3.8 %), which predicts a range near 27 dB at tt against the 25.2 dB simulated. The fault entry `crossed_pair_half` therefore cannot fail `spec:tuning_range`, and it is kept in `signoff/pending` as a miss with this analysis. The design is not weakened to catch it.
