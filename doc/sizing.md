# Sizing study

The sizing study picks every size of the balun and its bias cell, writes them to `sizing/sizes.tcl`, and holds the design's budgets against simulations of the schematic. Both the schematics in `schematic/` and the layout build scripts read that table, so a size is typed once. The study starts from operating-point tables of the kit's devices (the gm/ID method), then settles its choices by simulation (the tail current, the coupling capacitor, the mirror gate's decoupling, M7, Cs and RD4), because each of them depends on capacitances or currents that the tables do not hold. Four choices (M7, RD4, the V-to-I resistor RVI and the tail capacitor's unit) were then made again on the extracted baluns, and the study takes them over its own from `sizing/targets.tcl`; it prints both.

You run it with `make sizing`. It takes about 100 s (99 s on 2026-12-23) and writes `build/sizing/report.md`. Every figure below comes from the run of `make sizing` on 2026-12-23, unless a row names another run.

## Running it

| Command | What it does |
|---|---|
| `make sizing` | sweeps, picks, simulation choices, the size table, budgets, mismatch and the halved crossed pair |
| `tclsh sizing/sweep.tcl` | the operating-point tables alone, into `build/sizing/tables/` |
| `tclsh sizing/gmid_check.tcl` | gm/ID of the six balun devices at tt, exit 1 when one is 14 or less |
| `tclsh sizing/balance.tcl` | equations (6) and (7) of the paper against .ac of the balun |
| `make parasitics` | the net contribution study on the extracted balun in the `baluns` bench (see Extracted baluns) |
| `make test` | the study's tests (`tests/test_sweep.tcl`, `test_gmid_check.tcl`, `test_balance.tcl`, `test_study.tcl`) among the own tests; the full study is not rerun in CI |

Every ngspice run uses one thread and its own folder under `build/sizing/`, with the kit's `.spiceinit`. A run that fails, prints an error, or lacks a figure stops the study with the folder's name.

The study's inputs are in `sizing/targets.tcl`: the tail current, mirror ratios, the gm/ID margin, the unit sizes of each device, and the candidates that the simulations try. The budgets there are the architecture's. The specification's tuning range and trim headroom are read from the locked `signoff/vva.limits.toml`, and the gm/ID limit from `sizing/gmid_check.tcl`.

## How the sizes are picked

The tables hold gm/ID, ID/W, fT, gds/ID, Cgd/W, Cgg/W, Cdb/W, gmb/gm, Vth and the saturation voltage against VGS, VDS and VSB, for sg13_lv_nmos at L 0.13, 0.5 and 1 um and sg13_lv_pmos at L 2 um, at tt (27 C), ss (85 C) and ff (-40 C). The swept device is one finger of 5 um with `pre_layout=0`, the form in which Magic writes every finger of a drawn device, so the tables' capacitances are those that an extracted netlist carries before its wiring (design review U3). The study's simulations still run the schematics, in which each device is one multi-finger instance.

| Entry | Rule |
|---|---|
| M5, M7 | VGS where gm/ID is 14.3 at their VDS of 0.91 V; M5 is 4 units of 2 fingers of 2 um (16 um) |
| M4, M6 | the same VGS at their own VDS, which gives gm/ID 16.9; the width carries the rest of the tail current |
| M7 units | first from gm7 = gm5 + gs/n with gs the tail's gds, then the count (8, 10, 12 or 14 units) with the least amplitude imbalance in .ac; 12 units on the extracted baluns |
| M10, M11 | gm/ID 14.3 at M4's current, VDS 0.54 V, VSB 0.6 V |
| RD4 | first for the load zero at 0.2 GHz, then the length (2 to 8 um) with the most gain at tt that keeps 1.05 times the ss bandwidth budget; 2.5 um on the extracted baluns |
| gate-source capacitor of each load | one cap_cmim of 5 x 4 um, set on the extracted baluns (see Extracted baluns) |
| M8, M9 | gm/ID 8.5 at the tail node, L 1 um, ratio 8; 16 and 2 units of 4 fingers, so that the mirror draws them in two rows with one M9 unit in the middle of each |
| replica MR | at M9's current, the density that gives M4's VGS at the replica's own VDS (M9's VGS less the tail node), so that M9's drain meets the tail node |
| mirror gate decoupling | the fewest units (8 to 128) at which the wiring's coupling from `s` to `nb` (28 fF on the extracted balun) moves the imbalance by at most a third of the budget at tt, ss and ff |
| V-to-I MVI, RVI | gm/ID 11 at L 0.5 um; RVI set, from the measured tail current, for 2.3 mA; 6.2 um on the extracted balun, which its wiring leaves 3 % short at the schematic's 6.5 um |
| M12, M13 | L 2 um, ratio 2, at the VSG that gives M12's diode the VSD of M13's output, whose drain is the mirror gate at M9's VGS |
| coupling capacitor | 0.3 dB of loss on the largest input capacitance that .ac shows at tt, ss and ff |
| reference decoupling | gate capacitance on `vcm` at 0.03 of the decoupling |
| Cs | the count (0 to 10 units) with the least worst phase error of the balun alone and of the tile at maximum gain, over tt, ss and ff; on the extracted baluns 6 units of 5 x 4.65 um |
| trim DAC taps | the smallest LSB at or above 1.2 times six sigma of the null over 13 codes, with code 16 exactly at 0.7 V and an even count of middle bars, since the divider's taps leave its serpentine string at the top only for odd taps |

The reason for the high gm/ID of M4 and M6 is worth knowing. M5 and M7 share M4's VGS, but their drains sit at `vdd`, and at L 0.13 um the extra VDS raises their current density, so their gm/ID is about 2.6 lower than M4's. Holding M5 and M7 above 14 therefore puts M4 and M6 at about 16.9.

## Sizes

| Device | Size | Current at tt |
|---|---|---|
| M4, M6 | 256 um / 0.13 um (2 units of 32 fingers of 4 um) | 1006 uA |
| M5 | 16 um / 0.13 um (4 units of 2 fingers of 2 um) | 90 uA |
| M7 | 48 um / 0.13 um (12 units of 2 fingers of 2 um) | 271 uA |
| M10, M11 | 160 um / 0.13 um (2 units of 16 fingers of 5 um) | 1006 uA alone, 503 uA at maximum gain |
| RD4 | one rppd bar 0.5 x 2.5 um, 1.41 kohm | |
| gate-source capacitor of each load | one cap_cmim of 5 x 4 um, 30.7 fF, top plate on the gate | |
| M8 | 320 um / 1 um (16 units of 4 fingers of 5 um) | 2.29 mA |
| M9 | 40 um / 1 um (2 units) | 288 uA |
| MR (replica) | 104 um / 0.13 um (26 fingers of 4 um) | 288 uA |
| MVI | 20 um / 0.5 um, source resistor one rppd bar 1 x 6.2 um | 144 uA |
| M12, M13 | 48 um and 96 um / 2 um (PMOS) | 144 and 288 uA |
| mirror gate decoupling | 8 units of 5 x 5 um cap_cmim, 0.31 pF | |
| Cs | 6 units of 5 x 4.65 um cap_cmim, 214 fF | |
| coupling capacitor | 403 units of 5 x 5 um, 15.4 pF | |
| reference decoupling | 521 units of 5 x 5 um, 20.0 pF | |
| common-mode divider | three rppd bars 0.5 x 20 um, 0.8 V | 38 uA |

The currents of M4 to M7, and of M10 and M11 alone, come from the operating point that `tclsh sizing/gmid_check.tcl` wrote to `build/sizing/gmid/run.log` on 2026-12-23, on this size table, whose RVI sets the schematic's tail at 2.37 mA. Those of M8 to M13 are the extracted balun's at tt (`signoff sim signoff/vva.toml balun --corner tt` on 2026-12-23), half the reference current taken as MVI's. The capacitances and RD4 are the kit's models at tt, from one ngspice operating point and one .ac point of each device on 2026-12-23. The auxiliary pair's unit is narrow, two fingers of 2 um, so that M5 and M7 both come in even unit counts, because the quad draws each of them as two diagonal halves.

## Budgets

The balun alone is one balun with its bias cell and the input network, control at 0.7 V. The tile is two baluns with crossed outputs and VB5 from an ideal source. Each output carries the specification's 200 fF and 70 fF for the detector input and the tile's own wiring. These are schematic figures; the extracted baluns are in their own section below, and M7, RD4, RVI and Cs were chosen there.

| Budget | Value | tt | ss | ff | Closes |
|---|---|---|---|---|---|
| single-ended maximum gain, dB | -4 or more at tt | -5.13 | -5.09 | -4.67 | no |
| coupling loss, dB | 0.5 or less | 0.27 | 0.24 | 0.32 | yes |
| bandwidth at maximum gain, GHz | 2.5 or more at ss | 3.40 | 2.95 | 3.84 | yes |
| balun alone, phase error, deg | 2.5 or less | -2.56 | -4.14 | -1.53 | no |
| tile at maximum gain, phase error, deg | 2.5 or less | 2.30 | 1.42 | 2.65 | no |
| balun amplitude imbalance, dB | 0.3 or less | 0.43 | 0.38 | 0.32 | no |
| balun current, mA | 2.8 or less at tt | 2.86 | 2.42 | 3.38 | no |
| tail mirror over its ratio, % | | +0.08 | -0.01 | +0.07 | |
| tail node over M8's saturation voltage, V | 0.1 or more at ss | 0.084 | 0.048 | 0.118 | no |
| output over M4's drain need, V | 0.15 or more at ss | 0.22 | 0.22 | 0.23 | yes |
| gds/ID of M8, 1/V | 0.2 or less (superseded) | 0.42 | 0.46 | 0.43 | no |
| supply current at minimum gain, mA, baluns with bias and divider | 7 or less at ff | 5.68 | 4.81 | 6.71 | yes |
| tuning range at the best code and its neighbours, dB | specification 20 | 26.5 | 24.8 | 29.7 | yes |
| best code | specification 2 to 29 | 16 | 16 | 16 | yes |

The bandwidth is taken against the passband's peak, not against the gain at 1 GHz. The supply current here lacks the trim DAC and the detector, which must fit in the 0.29 mA left under the ff budget. The trim DAC's divider takes about 0.11 mA (doc/trim_dac.md) and the extracted detector with its hold 0.37 mA at ff (doc/detector.md), so the three reach about 7.19 mA at ff, 0.19 mA over the budget and under the specification's 10 mA. The budget does not close with the detector enabled; at tt the detector draws 0.39 mA.

### Budgets that do not close

- **Phase error, 2.5 deg.** Balun B's M4 is off at maximum gain, but its Cgd still feeds `in` into `outp`. Against balun A's signal current this term is 5.0 deg at tt on the schematic (5.3 deg predicted from the tables), not the 3.4 deg that the plan took at gm/ID 14, because M4 sits at gm/ID 16.9 (see above). The tile at maximum gain therefore reads about 5 deg above the balun alone, and no Cs puts both within 2.5 deg. On the extracted cells the gap is 8.2 deg at tt, and Cs is set there (see Extracted baluns), which leaves the schematic balun alone at -4.14 deg at ss and the schematic tile at 2.65 deg at ff.
- **Maximum gain, -4 dB.** -5.13 dB at tt on the schematic, against the specification's -6 dB. RD4 is short and each load has a gate-source capacitor, a pair chosen for the extracted baluns' gain and bandwidth together; on the schematic a longer RD4 would give more gain (-3.50 dB at 8 um), but the extracted baluns then lose their ss bandwidth.
- **Amplitude imbalance, 0.3 dB.** 0.43 dB at tt on the schematic, because M7 has the 12 units that balance the extracted baluns (0.12 dB at tt there); the schematic's own pick, 10 units, gives 0.14 dB.
- **Balun current, 2.8 mA at tt.** 2.86 mA on the schematic, because RVI is the 6.2 um that gives the extracted balun its 2.3 mA tail; the extracted balun with its bias cell draws 2.72 mA at tt (`signoff sim signoff/vva.toml balun --corner tt`, 2026-12-23).
- **Tail margin, 0.1 V at ss.** 0.048 V. A higher common mode or a wider M8 raises it, but both take the replica out of saturation at ff and 85 C, which raises the mirror's error there. Those trials were made while the study was written and are not repeated by `make sizing`. The tail's gds is balanced by M7 instead (see the design review's third finding).
- **gds/ID of M8, 0.2 per volt.** 0.42 to 0.46. The third review found this budget out of reach at the tail node's voltage and replaced it with the balance by M7. The row is printed for the record.

## Predictions against simulation

The study predicts each budget from the tables before it simulates. The gain model puts balun A's current gm4/2 into two loads at half current (gm + jwCgs)(G + jwCgd)/(G + jw(Cgs + Cgd)) + gmb + gds, with M4's gds and the whole node capacitance, behind the coupling divider and the 50 ohm source.

| Figure at tt | Predicted | Simulated |
|---|---|---|
| tail node, V | 0.301 | 0.295 |
| output common mode, V | 0.655 | 0.654 |
| tail node over M8's saturation voltage, V | 0.087 | 0.084 |
| maximum gain, dB | -5.95 | -5.13 |
| bandwidth, GHz | 2.82 | 3.40 |
| coupling loss, dB | 0.377 | 0.273 |
| off balun's phase term, deg | 5.29 | 4.86 |
| supply current at minimum gain at ff, mA | 6.82 | 6.71 |
| trim sensitivity, change of balun A's gm4, %/mV | 0.220 | 0.183 |

The table-based input capacitance (685 fF) overstates the simulated one (542 fF), mostly through the off balun's gate capacitance, so the coupling capacitor is sized from the simulation. The gain model leaves out the loads' gate-source capacitors and the loads' gate resistance at high frequency, so it reads 0.8 dB low and its bandwidth a sixth low.

## Extracted baluns

Two benches hold the extracted cells against the study. `bench/balun.sp` runs one extracted balun fed by one extracted bias cell, control at 0.7 V, 270 fF on each output, with its gates driven from 50 ohm at the common mode and its reference gates on an ideal source. `bench/baluns.sp` runs two extracted baluns with their extracted bias cells, wired as the tile with crossed outputs, behind the extracted input network (capacitance only), VB5 at 0.7 V, `vctrl` at 0 V and 270 fF on each output. The table comes from `signoff sim signoff/vva.toml BENCH --corner C --samples 0`, with and without `--schematic`, on 2026-12-23, beside the study's balun alone and tile.

| Figure | Corner | Study | balun, schematic | balun, extracted | baluns, schematic | baluns, extracted |
|---|---|---|---|---|---|---|
| balun alone, phase error, deg | tt | -2.56 | -2.54 | -3.32 | | |
| | ss | -4.14 | -4.11 | -4.87 | | |
| | ff | -1.53 | -1.50 | -2.30 | | |
| balun alone, imbalance, dB | tt | 0.43 | 0.45 | 0.12 | | |
| | ss | 0.38 | 0.40 | -0.05 | | |
| | ff | 0.32 | 0.34 | 0.07 | | |
| tile at maximum gain, phase error, deg | tt | 2.30 | | | 2.31 | 4.87 |
| | ss | 1.42 | | | 1.42 | 4.37 |
| | ff | 2.65 | | | 2.65 | 4.81 |
| maximum gain, dB | tt | -5.13 | | | -5.13 | -5.70 |
| | ss | -5.09 | | | -5.09 | -5.89 |
| | ff | -4.67 | | | -4.67 | -5.22 |
| bandwidth, GHz | tt | 3.40 | | | 3.40 | 2.42 |
| | ss | 2.95 | | | 2.95 | 2.10 |
| | ff | 3.84 | | | 3.84 | 2.76 |
| tail over eight times the reference current, % | tt | +0.08 | +0.08 | -0.55 | | |
| | ss | -0.01 | -0.01 | -0.60 | | |
| | ff | +0.07 | +0.07 | -0.69 | | |

Extraction moves the tile by about +2.5 to +3 deg and the balun alone by -0.8 deg, and takes 0.5 to 0.8 dB of gain and about a third of the bandwidth. The rows baluns_max_gain, baluns_bandwidth, baluns_phase_error and balun_phase_error hold at every corner, with little margin (see Phase window). The balun bench reads the tail's ratio against the reference current that the bias cell hands the balun, through a meter in the `nb` connection, with the bias cell on its own supply, so that all the balun draws from `vdd` is M8's current. The extracted tail is 0.6 % short: the drain wiring of M8 carries the whole tail current and leaves M8's drains about 4 to 5 mV below M9's (see Tail mirror).

### Tail mirror

M9 and M8 are one ratioed mirror array inside the balun, two rows of one M9 unit between eight M8 units each, and the replica MR of the main device sits beside the main quad. The reference current enters the replica's drain `nb`, which is the gate of M9 and M8; the replica's gate is on `vref`, the input common mode, and its source carries M9's drain, so that M9 works at the tail node's voltage. The test cell `mirror_tail` is the same array and replica from the same procedure, and `bench/mirror.sp` feeds it from the bias cell's PMOS mirror (`mirror_bias_p`) with M8's drain on the tail node of `quad_core`. Figures from `signoff run signoff/primitives.toml` on 2026-12-23:

| Figure | tt | ss | ff |
|---|---|---|---|
| tail mirror over its ratio, % | -0.20 | -0.46 | -0.10 |
| bias mirror over its ratio, % | +0.01 | -0.27 | +0.35 |
| tail node, V | 0.291 | 0.273 | 0.304 |
| M9's drain, V | 0.292 | 0.278 | 0.302 |
| replica over its saturation voltage, mV | 15.6 | 64.6 | -17.6 |
| largest source drop from the ground pin, mV | 0.42 | 0.41 | 0.42 |

`tests/test_mirror_figures.tcl` holds the tail's error at tt against a hand calculation: gds/ID (0.426 per volt) and gm/ID (8.77) of M8 at the measured bias, times the mean drain and source voltages of M8's fingers less M9's in the extracted netlist (-4.31 mV and +0.015 mV), give -0.196 % against the bench's -0.201 %; with M8's drain held 20 mV above and below M9's, the bench moves by +0.865 % against the hand +0.851 %. A second case reads the probe's saturation voltage against the replica's own on the schematic test cell, where the replica is one named device: both give 140.12 mV.

The replica reads its saturation margin from a probe device of its size held at its terminal voltages, in the bench only. At ff and -40 C it is 18 mV out of saturation, and the ratio is still -0.10 %. The margin is M9's VGS less the tail node less the replica's own saturation voltage, and the tail margin (tail node less M8's saturation voltage) adds to it to about M9's threshold less the replica's saturation voltage, which is small at ff. Raising one takes from the other, and the tail margin is already short at ss (see Budgets that do not close).

At the crossings (rows `mirror_ratio_error_crossing` and `mirror_replica_margin_crossing` of `signoff/primitives.toml`, at -40 and 85 C and 1.14 V at each locked corner) the tail is within 0.93 % except at ss, -40 C, where the tail node falls to 0.176 V, near M8's knee, and the error is -1.18 %; the replica is out of saturation by 92 mV at ff, 85 C and by 4.4 mV at tt, 85 C. Both rows stay open in `signoff/pending` with these figures.

Over 300 mismatch samples at tt the tail's error has a sigma of 0.60 % in `bench/mirror.sp` and 0.58 % in `bench/balun.sp` (`signoff sim ... --samples 300`, 2026-12-23, 130 s each on this host); M9's 40 um x 1 um sets most of it.

The mirror gate `nb` carries the tail node's ripple through M8's Cgd and the wiring, and its ripple moves M8's current like a tail conductance. The study sizes its cap_cmim decoupling on the schematic with the wiring's coupling added (28 fF from `s` to `nb`, read from the extracted balun): 8 units keep the wiring's share of the imbalance within 0.086 dB at every corner, against 0.040 dB with 128 units. M7 balances what is left, as it balances the tail's gds.

### Output node capacitance

The first drawing ordered each row's tracks gate A, drain A, drain B, gate B, and ran every gate riser beside a drain riser across the whole group (design review U1). The library now puts a row's drain tracks nearest the row and its gate tracks beyond a 1.2 um space, lets a gate rise only at its unit's two outer columns, stops every riser at its own track, narrows each contact column's Metal1 to the contact, and keeps via1 strips along the finger only where a supply current flows (mirrors and the tail). Couplings of the extracted cells, summed over each net pair, before (build of 62d327e; for the balun, build of 34a5902) and after (this build), from `signoff extract` on 2026-12-23 and, for the balun, the netlist that `make parasitics` ran on 2026-12-23:

| Cell | Pair | Before, fF | After, fF |
|---|---|---|---|
| quad_core | `in`-`outn` | 75.7 | 6.8 |
| | `vref`-`outp` | 73.7 | 6.8 |
| | `s`-`outn`, `s`-`outp` | 78.0, 78.7 | 30.5, 30.5 |
| | `outn`-`outp` | 18.5 | 8.2 |
| pair_load | `gp`-`outp`, `gn`-`outn` | 35.9, 35.7 | 5.1, 4.9 |
| | `vdd`-`outp` | 48.0 | 18.4 |
| balun | `nb`-`s` | 24.7 | 28.2 |

Each output of one extracted balun, to every net but the load, summed over the net pairs of the balun netlist that `make parasitics` ran on 2026-12-23:

| Output | Earlier build 34a5902, fF | This build, fF | Largest parts, this build, fF |
|---|---|---|---|
| `outp` | 93.7 | 93.7 | `s` 31.0, `vdd` 18.7, `outn` 13.8, `vss` 13.7, `vref` 7.1, `gp` 5.8 |
| `outn` | 94.4 | 94.4 | `s` 31.0, `vdd` 18.2, `outp` 13.8, `vss` 13.7, `in` 7.1, `gn` 5.7 |

Each tile output carries two baluns, one's `outp` and the other's `outn`, so their wiring alone is 188.1 fF on this build against the 120 fF that the architecture's budget allows for both baluns, the detector input and the tile's wiring. The budget does not close. What is left is mostly the contact columns of the main pair (`s`) and of the loads (`vdd`), about 0.12 fF for each um of device width, and the bottom plate and dummy ring of each gate-source capacitor (`vss`). The benches' 70 fF allowance stands for the detector input and the tile's own wiring. With 270 fF on each output the extracted baluns keep 2.10 GHz at ss (see Extracted baluns).

The detector puts about 21 fF on each output, which the table below adds to the budget. Its gate capacitance is the imaginary part of its input admittance at 1 GHz on its schematic at tt, with the other input held (an AC run of a scratch deck, not kept in the project, 2026-12-23). Its wiring is the extracted `detector`'s coupling from `outp` to every other net (`signoff run signoff/vva.toml`, 2026-12-23).

| Part of each output node | fF |
|---|---|
| two extracted baluns' wiring | 188.1 |
| detector, preamplifier gates | 12.1 |
| detector, input wiring | 9.2 |
| sum, against the budget of 120 | 209.4 |

The tile schematic's bandwidth with the detector's 12.1 fF added to the 70 fF allowance moves from 3.40 to 3.36 GHz at tt, 2.95 to 2.92 GHz at ss and 3.84 to 3.80 GHz at ff, and the maximum gain by under 0.01 dB (`measure::tile_max` with the allowance raised, 2026-12-23). The detector's wiring costs about as much again, so the whole detector lowers the predicted bandwidth by about 0.07 GHz at every corner. The benches' 70 fF allowance already holds it.

### Net contribution study

`make parasitics` (`sizing/parasitics.tcl`) takes the `baluns` bench at tt, reruns it with each net's parasitic resistors shorted, each net's capacitors deleted, and each net pair over 5 fF deleted, in both baluns at once, and writes the changes as a sorted table to `build/parasitics/baluns_balun_tt/`. `tests/test_parasitics.tcl` holds it against a planted coupling and a hand calculation, two couplings in both orders, and missing or garbled netlists and failed runs. The run on this build (2026-12-23, 54 variants, 165 s of wall time for `make parasitics`) gave, largest phase changes first:

| Change | C, fF | Phase, deg | Gain, dB | Bandwidth, GHz |
|---|---|---|---|---|
| `vss` capacitance deleted | 374.0 | +1.70 | +0.31 | +0.12 |
| `s`-`vss` deleted | 86.0 | +1.58 | -0.02 | +0.05 |
| `in` capacitance deleted | 77.0 | -1.50 | +0.09 | +0.00 |
| `outp` capacitance deleted | 93.7 | -1.42 | +0.05 | +0.22 |
| `s` capacitance deleted | 234.8 | +1.26 | -0.07 | +0.19 |
| `outp`-`s` deleted | 31.0 | -1.07 | +0.03 | +0.02 |
| `in`-`outn` deleted | 7.1 | -0.78 | +0.01 | +0.00 |
| `outn` capacitance deleted | 94.4 | -0.65 | +0.05 | +0.30 |

The `in`-`outn` pair moves the phase by about -0.11 deg per fF, because in the off balun B it feeds `in` into the tile's `outp`. The tail node's capacitance to `vss` acts with Cs. The loads' gate nets hold about 32 fF each (`gn` 32.4, `gp` 32.7), and deleting one gains 0.24 to 0.26 dB: every femtofarad from a load's gate to ground lowers the active inductor's impedance at 1 GHz.

### Trials

Each trial below was run on 2026-12-23, either on the extracted cells with `signoff sim` at tt, ss and ff, or on copies of the decks and netlists that `signoff sim` wrote, with capacitor or device lines added, removed or changed and ngspice run again.

| Trial | Result | Kept |
|---|---|---|
| track order, gate risers at the outer columns, risers stopping at their tracks, no source strips outside mirrors and the tail | `in`-`outn` 76 to 8 fF; baluns 14.3 to 6.4 deg at tt, but 0.3 dB less gain, since the old gate-source coupling of the loads (36 fF) had raised the active inductor's impedance | yes |
| one via1 cut at the top of each drain column | `s`-`out` 47 to 41 fF in quad_core; no change of gain | yes |
| 1.2 um between the drain tracks and between all tracks of the main pair, the auxiliary pair and the loads | balun `outn`-`outp` 29 to 13 fF, `in`-`vref` 36 to 21 fF; +0.28 dB at ss | yes |
| contact columns' Metal1 narrowed to the contact | `s`-`out` 41 to 29 fF, `vdd`-`out` 24 to 17 fF | yes |
| straps in blocks, mirrored at the right end | quad_core's `s`-`outp` and `s`-`outn` from 31.1 and 28.4 fF to 30.5 and 30.5 fF | yes |
| M5 and M7 at L 0.5 um, M4 at gm/ID 14.6 (design review P1) | refused at the pick: at the main pair's VGS the longer devices reach gm/ID 7.6, since at VGS 0.50 V and VDS 0.91 V the tables give 14.2 at L 0.13 um and 8.5 at L 0.5 um (the shorter channel has the higher threshold) | no |
| auxiliary pair halved (M5 2 units, M7 6), its current given to M4, M6 and the loads | schematic tile -4.58 dB against -4.47 dB, imbalance -0.32 dB | no |
| RD4 from 8 to 4 um, nothing else | +0.16 GHz and -0.15 dB at ss | in part |
| gate-source capacitor on each load, 15 to 55 fF, with RD4 2 to 4 um | at RD4 3 um and 39 fF, ss -5.67 dB and 2.07 GHz against -6.22 dB and 1.93 GHz; the balun alone moves 0.3 deg more than the tile | yes, 30.7 fF with RD4 2.5 um |
| coupling capacitor for 0.3 dB of loss instead of 0.45 dB | +0.23 dB at ss | yes |
| reference decoupling three times larger | an ideal `vref` gives -0.3 deg and +0.18 dB at tt; 521 units take most of it | yes |
| M7 from 10 to 12 units | imbalance of the baluns from 0.33 to 0.14 dB | yes |
| input network laid out (capacitance only) | 0.18 dB less gain than its schematic at ss: the coupling capacitor's top plates and tracks put 358 fF on the gate node | yes |
| Cs 6 units of 5 x 5 um | baluns 5.13 deg at tt | no |
| Cs 6 units of 5 x 5.27 um, gate-source capacitor 5 x 3.5 um | baluns 4.90 deg at tt, balun alone -4.89 deg at ss, -5.98 dB at ss | no |
| Cs 6 units of 5 x 5.25 um, gate-source capacitor 5 x 4 um | baluns 4.92 deg at tt, balun alone -4.92 deg at ss, on the build of 34a5902 | until the tail mirror's repair |
| tail mirror's repair (this build), RVI 6.5 um, Cs 5 x 5.25 um | balun alone -5.51 deg at ss, baluns 4.53 deg at tt; tail 2.22 mA at tt | no |
| Cs 5 x 4.75 and 5 x 4.7 um, RVI 6.5 um | balun alone -5.00 and -4.97 deg at ss, baluns 4.94 and 4.96 deg at tt | no |
| RVI 6.2 um, Cs 5 x 4.7 um | tail 2.29 mA at tt; balun alone -4.93 deg at ss, baluns 4.83 deg at tt | no |
| RVI 6.2 um, Cs 5 x 4.65 um | the figures above | yes |

### Phase window

The tile at maximum gain and the balun alone differ by the off balun's feedthrough, 8.2 deg at tt and 9.2 deg at ss on the extracted cells, and Cs moves both alike (about 0.75 deg for each 5 x 5 um unit at tt, 1.23 times that at ss). Both rows hold at 5 deg only when the tile at tt and the balun alone at ss are pulled to within about 0.13 deg of the limit, which is where Cs now puts them (4.87 and -4.87 deg). The tail mirror's repair first left the balun alone at -5.51 deg at ss with Cs at 5 x 5.25 um; RVI at 6.2 um restored the 2.3 mA tail and with it 0.1 deg of the window (see Trials). The 40 mismatch samples spread the tile's phase by about 0.4 deg sigma, so `baluns_phase_error_mc` reaches 5.63 deg and stays open. The remaining levers are the off balun's own Cgd, which the gm/ID of M4 sets (the trial at L 0.5 um above), and a cascode on the main pair, which the architecture does not have (design review P5).

## Residual at the detector

The detector's bench drives `outp` and `outn` as the tile schematic does at calibration, with `vctrl` at full scale and VB5 at code 16. `make sizing` runs the tile schematic there (`measure::detector_drive`): the output common mode from the operating point, the differential residual two LSB either side of code 16 scaled to the 100 mV calibration tone at `in`, and the differential-mode output impedance from a current into `outp` less what reaches `outn`. The figures come from `make sizing` on 2026-12-23.

| Condition | Output common mode, V | Residual per LSB, mV | Output impedance at 1 GHz, ohm |
|---|---|---|---|
| tt | 0.654 | 0.550 | 43.6 + 6.0j |
| ss | 0.646 | 0.551 | 51.5 + 4.8j |
| ff | 0.656 | 0.566 | 37.0 + 7.1j |
| ss, -40 C, 1.14 V | 0.539 | 0.821 | 58.1 + 5.4j |
| ff, 85 C, 1.14 V | 0.668 | 0.378 | 38.8 + 5.6j |

The bench takes the least residual per LSB of the locked corners (tt, 0.550 mV), the common mode at tt, and the impedance at tt as 43.6 ohm in series with 0.96 nH. At the ff, 85 C, 1.14 V crossing one LSB moves the residual by only 0.378 mV, so two square-law units there are 0.47 times those of the bench. On the extracted cells one LSB moves the residual less, so the detector's steps on the tile are smaller than the bench's.

## Trim DAC

VB5 comes from an R-2R ladder between two taps of a divider of equal rppd bars from `vdd`. The study finds the null of each of 40 fixed-seed mismatch samples of the tile at tt (seeds 1 to 40) by sweeping VB5 with an ideal source.

| Figure | Value |
|---|---|
| null offset, mean | +1.52 mV |
| null offset, sigma | 6.14 mV |
| null offset, worst of 40 | +14.6 mV |
| divider bars, top, middle, bottom | 13, 4, 19 |
| taps at 1.2 V | 0.633 and 0.767 V |
| LSB | 4.167 mV |
| six sigma | 8.8 codes, so the best code stays within codes 8 to 24 |
| null at ss, -40 C, 1.14 V, ratiometric controls | code 16.00 |
| null at ff, 85 C, 1.14 V, ratiometric controls | code 16.00 |

Both taps and `vctrl` follow `vdd`, so the null stays at code 16 at 1.14 V. The trim moves balun A's gm4 by 0.183 % per mV, so one LSB is 0.76 % of gm4. The null spreads more than on the size table before M7 was chosen on the extracted baluns (4.98 mV sigma), because M7's 12 units leave the schematic's amplitudes 0.43 dB apart. The cell that draws this divider and its ladder, with its measured steps, is described in doc/trim_dac.md.

## gm/ID of the balun devices

`sizing/gmid_check.tcl` reads gm/ID of M4, M5, M6, M7, M10 and M11 from the operating point of the balun schematic at tt with its control at 0.7 V, and fails when any of them is 14 or less. `tests/test_gmid_check.tcl` runs it and holds M4's figure against a hand calculation, the finite difference of ID over plus and minus 5 mV of VGS of a lone device at M4's bias.

| Device | gm/ID at tt |
|---|---|
| M4, M6 | 16.82 |
| M5, M7 | 14.99 |
| M10, M11 | 14.34 |

These come from `tclsh sizing/gmid_check.tcl` on 2026-12-23, on this size table. M10 and M11 hold the least margin, 0.34. The check covers tt only. At ff, 85 C and 1.14 V, a crossing of the specification's ranges, M5 and M7 fall to 13.5 and the loads to 13.0 (see Crossings).

## Balance equations

`sizing/balance.tcl` reads the balun's operating point at tt and predicts the ratio and the phase of `outp` against `outn` at 1 GHz in two ways. The first is equations (6) and (7) of the paper (Section 2.3) as printed, with a table in the code that maps the paper's symbols to this balun, where the paper's gm5 stands for the reference side (gm5 + gm6) and its gm6 for the input side (gm4 + gm7). The second is the extended form, a nodal model of the tail node and both outputs with the Cgd feedthrough and every device's full charge matrix. `tests/test_balance.tcl` holds the extended form against .ac within 0.5 dB and 1 deg, and checks that an exchanged output or a doubled tail admittance fails that comparison.

| Prediction at tt | Ratio, dB | Phase, deg | Error, dB | Error, deg |
|---|---|---|---|---|
| equations (6) and (7) as printed | +0.525 | -9.50 | +0.090 | -6.94 |
| nodal, two-terminal capacitances | +0.428 | -3.07 | -0.006 | -0.51 |
| extended | +0.429 | -2.53 | -0.005 | +0.03 |
| .ac | +0.434 | -2.56 | | |

These come from `tclsh sizing/balance.tcl` on 2026-12-23. The printed equations miss by 6.9 deg, because they leave out the feedthrough of M4's Cgd, which the paper neglects. That case is a listed miss (`misses:balance:printed_vs_ac`). Two-terminal capacitances alone still miss by 0.51 deg, since the drain charge of each device also answers its gate, so the extended form uses the charge matrix. RD4 is read from the kit's DC resistance, which includes the bar's heads.

## Crossings

The locked corners pair ss with 85 C and ff with -40 C. The study also runs the balun and the tile at the crossings that the specification's ranges allow, outside CI: ss at -40 C and 1.14 V (ss_cold), ff at 85 C and 1.14 V (ff_hot), ss transistors with fast passives at -40 C and 1.14 V (ss_bcs), and ff transistors with slow passives at 85 C (ff_wcs).

| Figure | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| balun current, mA | 1.91 | 3.26 | 2.19 | 3.13 |
| tail node over M8's saturation voltage, V | 0.036 | 0.078 | 0.023 | 0.123 |
| output over M4's drain need, V | 0.24 | 0.17 | 0.24 | 0.19 |
| replica over its saturation voltage, V | 0.169 | -0.072 | 0.184 | -0.108 |
| gm/ID of M5 and M7 | 19.1 | 13.5 | 18.2 | 13.7 |
| gm/ID of M10 and M11 | 18.1 | 13.0 | 17.3 | 13.1 |
| balun alone, phase error, deg | -3.98 | -1.76 | -3.07 | -2.49 |
| maximum gain, dB | -4.08 | -5.87 | -4.65 | -5.27 |
| bandwidth, GHz | 2.74 | 3.72 | 3.14 | 3.40 |
| tile at maximum gain, phase error, deg | 1.74 | 3.04 | 2.11 | 2.47 |

These are schematic figures. On the extracted cells the tile misses the maximum gain row at 85 C (ss and ff at 1.14 V, ss with bcs passives) and the phase error row at ff (at 1.14 V, and with wcs passives at 85 C).

Every specification row that the schematic can show still holds at the crossings, but two budgets do not. At ff and 85 C the replica leaves saturation, and M5, M7 and the loads fall below gm/ID 14. The tail margin is smallest at ss_bcs. These cases stay with the crossing run (`plan:run:crossings`), which runs each block's bench there once the blocks are drawn.

## Crossed pair at half width

The planted fault halves the finger width of M5 and M7. The study runs the tile with that change and nothing else.

| Corner | Range, full width | Range, half width |
|---|---|---|
| tt | 26.5 dB | 27.3 dB |
| ss | 24.8 dB | 24.1 dB |
| ff | 29.7 dB | 28.7 dB |

The halved pair leaves the range above the specification's 20 dB at every corner. Halving it removes half of M7's surplus over M5, which balances the tail's conductance (about 1 mS at tt, from the tables), but on this size table the schematic's range is set less by that balance than by the balun's own phase error (-2.6 deg at tt) and the coarser LSB, so the halved pair moves it by only -0.8 to +1.0 dB (at tt the halved pair gives more range). The fault entry `crossed_pair_half` therefore cannot fail `spec:tuning_range`, and it is kept in `signoff/pending` as a miss with this analysis. The design is not weakened to catch it.
