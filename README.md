# Pigtail RF primitives

Pigtail is a Tcl library of Magic layout generators for the IHP SG13G2 process. It draws the matched structures that receiver tiles keep needing: common-centroid pairs, cross-coupled quads, ratioed mirrors, rppd strings, cap_cmim arrays, and substrate and n-well guard rings. Every generator takes a parameter dictionary and draws exactly one cell, and drawing it again gives the same cell.

The library is proved on a phase-cancellation attenuator tile built from the low-voltage devices at 1.2 V: two matched active baluns, a 5-bit rppd trim DAC, a residual detector with a track-and-hold, and a sign-sign calibration search. The tile follows the attenuator of "A 0.4–3.3 GHz low-noise variable gain amplifier with 35 dB tuning range, 4.9 dB NF, and 40 dBm IIP2" (Sections 2.1 and 2.3).

## Set-up

You need Magic, netgen, KLayout (with its Python module in `$PYTHON_EXE`), ngspice, tclsh, and the sign-off command `signoff`, with the IHP SG13G2 kit under `$PDK_ROOT`. The Makefile sets `PDK=ihp-sg13g2`, because the machine's default kit is another.

| Command | What it does |
|---|---|
| `make` | builds every layout, netlist and view from source into `build/`, then runs `signoff` on what it built |
| `make test` | runs the whole test suite: the own tests in `tests/`, then `signoff run` on every configuration |
| `make sizing` | reruns the sizing study, which writes `sizing/sizes.tcl` and `build/sizing/report.md` (about two minutes, not part of CI) |
| `make parasitics` | reruns the baluns bench with each net's parasitics of the extracted balun shorted or deleted, and writes a sorted table to `build/parasitics/` (about two minutes, not part of CI) |

A design counts as signed off only when the last line of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the one list of what is still unmet. CI prints it on every run.

Other targets are `make rerun` (draws every cell twice and compares the GDS files with an XOR), `make check-rings` (the ring and dummy check on every cell), `make signoff` and `make clean`. `make test` runs the rerun and the ring check too.

## Generators

The library lives in `layout/lib/` as the Tcl package `pigtail`, which Magic loads after the kit's magicrc. Unit transistors come from the kit's own device generator. The library places, routes, ties off and surrounds them.

| Procedure | Draws |
|---|---|
| `pigtail::cc_pair` | devices A and B in ABBA order, one tied-off dummy at each row end, shared or separate sources, inside a substrate ring |
| `pigtail::quad` | two devices, each split into halves on the diagonals (A B over B A), with dummies and a substrate ring. `units` gives both devices' counts, or `units_a` and `units_b` give them apart (M5 and M7 of the balun are 4 and 12). `pigtail::table_quad` takes both devices and their counts from the size table |
| `pigtail::device_rows` | one device as rows of `per_row` units, a dummy at each row end, inside a substrate or n-well ring. `pigtail::table_device` takes the device from the size table |
| `pigtail::mirror` | a reference of `ref_units` units and an output of `out_units`, 1 to 8 times as many, interleaved about one centroid in `row_count` symmetric rows (1 by default) that each hold an equal share of both, dummies at both row ends; NMOS in a substrate ring, PMOS in an n-well ring. The reference is diode-connected unless `nets` names a `gate`, as under a replica that sets the gate from the reference's drain. `pigtail::table_mirror` takes both devices and their unit counts from the size table |
| `pigtail::rppd_string` | unit rppd bars in a row with a dummy bar at each end, as a plain string with taps, as the legs of an R-2R ladder, or as bars listed with their own end nets (separate resistors in one row), inside a substrate ring |
| `pigtail::cmim_array` | unit cap_cmim in a grid with a ring of dummy units, the active units split into groups by a map of letters (D an extra dummy), top and bottom plates of each group routed to its ports, inside a substrate ring. Given the unit count of each group (the test cell takes them from the size table), it refuses a map that holds other counts |
| `pigtail::ring` | a closed ptap ring (substrate) or ntap ring in n-well on Metal1 around a given box, contacted on every side, labelled `vss` or `vdd` |
| `pigtail::guard_ring` | the ring of a cell drawn by the generators above, where the generator left room for it, tied to the cell's tracks of the same net |
| `pigtail::switch_row` | one type's halves of an R-2R DAC's transmission gates with the two inverters of each bit, from one unit, in rows with a dummy at each row end; NMOS in a substrate ring, PMOS in an n-well ring. `pigtail::table_switch_row` takes the gate and inverter units from the size table |
| `pigtail::hold_switch` | one type's half of a track-and-hold's transmission gate in one row: the switch in two halves around a half-size dummy whose two ends sit on the held net, with this type's halves of the clock inverter and of a buffer after it, the held net only on the source side of the row and every riser stopped at its own track; NMOS in a substrate ring, PMOS in an n-well ring. `pigtail::table_hold_switch` takes the units from the size table and refuses a dummy that is not half the switch |
| `pigtail::stack_parts`, `bus`, `spine`, `plate_xs`, `bridge_rings`, `bridge_stack`, `parts_pins`, `tie_pin_to_ring` | a cell built of drawn parts: the parts stacked on one axis, each in its own ring, nets joined by Metal4 buses beside the parts or Metal5 spines over them (a plate's rises spaced across a part's devices by `plate_xs`), neighbouring rings of one kind and net joined on Metal1, and a part's pin tied to its own ring where it crosses it |

A generator refuses, with an error that names it, the parameter and the value, any size that it cannot draw exactly: a unit count that is not a whole number of 1 or more, an odd count in a quad or a pair, a pair row count that is odd or does not divide the pair's units, a mirror output that is not 1 to 8 whole times its reference, a mirror row count that does not divide both counts, or two odd counts in a row, an odd finger count other than 1, an odd hold switch count, a transistor, rppd or cap_cmim w or l below the kit's minimum or off the 0.005 um grid, a cap_cmim map that is not a rectangle of letters or a net used twice, and a listed rppd bar without both end nets. Transistor units also need w of 0.435 um or more. Below 0.3 um the kit's device generator dogbones the diffusion and moves the contacts off the columns that the routing uses, and below 0.435 um the drain pads under the via1 cuts break the Metal1 area rule (a quad at 0.43 um failed DRC; a quad, a pair and both mirror kinds at 0.435 um passed, on 2026-12-22 outside CI, before the track rule, the drain column's single via1 cut and the narrowed column Metal1 of 2026-12-23, and they were not drawn again since). A cap_cmim unit also needs w of 3.92 um or more and l of 2.04 um or more. Below 2.04 um the kit's top plate is narrower than the TopMetal1 minimum, and below 3.92 um a unit's top-plate tab comes closer than the TopMetal1 space to its left neighbour. `tests/test_refusals.sh` tries each limit with its drawable neighbour. Arrays of units at the corners of that range (3.92 x 2.04, 3.92 x 30, 30 x 2.04 and 30 x 30 um, map `bab bDb bab`) were drawn once on 2026-12-22 and passed the DRC and LVS checks of `signoff run` in a scratch configuration; CI does not repeat this.

Each row of units has its own source track group below it and its own drain and gate group above it, on Metal3. Seen from the row, the drain tracks come first and the gate tracks last, with a space of `shield_space` (1.2 um) between them, so that no gate track runs beside a drain track. A gate rises from its unit's gate bar only at the unit's two outer columns, and every riser stops at its own track. Odd rows take their tracks in the reverse order, so that in an array of an even row count both devices see the same riser lengths and crossings over their units; in an array of an odd row count (one-row pairs and mirrors, such as the bias cell's PMOS mirror) the drain, gate and source risers instead run to the far edge of their part of the group. `drain_space` sets the space between two drain tracks (1.2 um in the balun's main pair and loads, 0.3 um by default). Tracks of one net in different groups are joined by Metal4 straps at both ends, in blocks of source, gate and drain nets with `shield_space` between blocks, each block mirrored at the right end. The Metal1 of every contact column is narrowed to the contact width between its ends, since beside the next column it is the largest coupling between a drain and its source. Each drain column has one via1 cut, at its top. A mirror's source columns (and any array given `source_strips 1`) also rise through a via1 cut every 0.42 um along the finger, and a mirror's source track is 2 um wide, since it carries the cell's whole supply current. A unit with source strips is a kit cell of its own, apart from a plain unit of the same size, since only the plain one has its source columns narrowed.

Ports are labelled on their track at the cell's centre line, with two exceptions. A supply net that has a source track is labelled on that track, not on the guard ring, so that no supply current flows through the ring and the ring's few cuts. In a pair whose devices have their own drains, each drain port is moved along its track until the A and B units see the same mean resistance to it, counting both the track and the risers (the outer A units are farther along the track, the B drain track is one pitch higher).

In a cap_cmim array every unit, dummies included, is wired the same way. A TopMetal1 tab and a TopVia1 take the top plate down to a Metal5 vertical on the unit's left, and a Metal5 vertical leaves the bottom plate on its right. Both cross the channel below the row, which holds one Metal4 track for every net: top plates first, then the dummy net, then bottom plates, so that a group's top and bottom tracks never run side by side. Tracks of one net in several channels are joined by a Metal5 strap, top plates on the left and bottom plates on the right. The dummy tracks reach the guard ring on both sides, and the `vss` port sits on the middle row's dummy track, whose right end also reaches past the ring as a pin for a cell that ties a plate on the dummy net to its own ground.

A cell is built by a script in `layout/cells/` that reads its sizes from `sizing/sizes.tcl`. Schematics in `schematic/` are written apart from the layout and read the same size table.

## Sizing

The sizing study in `sizing/` sizes the balun and its bias cell from operating-point tables of sg13_lv_nmos and sg13_lv_pmos, settles M7, RD4, Cs and the coupling capacitor by simulating the schematics, takes the choices made on the extracted baluns over its own (M7, RD4, the V-to-I resistor RVI and the tail capacitor's unit), and writes the size table. `doc/sizing.md` gives the chosen sizes, each budget against its row at tt, ss and ff, and the budgets that do not close. The schematics of the tile's cells (`input_bias`, `balun`, `bias`, `trim_dac`, `detector`, `track_hold` and `vva_tile`) are built by `make schematics`. All but `vva_tile` are laid out. The detector's and the hold's sizes are chosen on their own bench and written to the targets, from which the study copies them into the size table (`doc/detector.md`).

## Balun, bias, trim DAC, input network, detector and hold cells

`layout/cells/balun.tcl`, `layout/cells/bias.tcl`, `layout/cells/trim_dac.tcl`, `layout/cells/input_bias.tcl`, `layout/cells/detector.tcl` and `layout/cells/track_hold.tcl` build the tile's cells from parts that the generators draw, each part in its own ring. The parts are stacked on the cell's vertical axis and joined by the composition procedures.

| Cell | Parts, bottom to top | Ports |
|---|---|---|
| `balun` | the mirror gate's decoupling (cap_cmim array, 8 units of 5 x 5 um, `nb` to `vss`), Cs (cap_cmim array, 6 units of 5 x 4.65 um, tail node to `vss`), M9 and M8 (`mirror`, 2 to 16 units of 4 fingers of 5 um at L 1 um in two rows, M9's units in the middle of each row), M5 and M7 (`quad`, 4 and 12 units), the replica MR (`device_rows`, one unit of the main pair's 4 um finger at L 0.13 um, gate on `vref`, drain on `nb`, source on M9's drain), M4 and M6 (`quad`), the loads M10 and M11 (`cc_pair`), the gate-source capacitor of each load (two cap_cmim arrays of one 5 x 4 um unit side by side, the p one mirrored), the two RD4 bars (`rppd_string`, `vdd` between them) | `in`, `vref`, `outp`, `outn`, `nb` (the reference current in), `vdd`, `vss` |
| `bias` | RVI (`rppd_string`, its low end tied to the ring), the V-to-I device MVI, the PMOS mirror M12 and M13 (`mirror`, in an n-well ring) | `ctrl`, `ib` (the reference current out), `vdd`, `vss` |
| `trim_dac` | the VB5 filter (`cmim_array`, 2 units), the divider (`rppd_string`, 36 bars), the R-2R ladder (`rppd_string`), the NMOS and PMOS switch rows (`switch_row`) | `code0` to `code4`, `vb5`, `vdd`, `vss` |
| `input_bias` | the coupling capacitor and the reference decoupling in one cap_cmim array (403 and 521 units, the decoupling's bottom plates on `vss`), the common-mode divider (`rppd_string`, 3 bars), the gates' bias resistor (`rppd_string`, 1 bar) | `in`, `g`, `vcm`, `vdd`, `vss` |
| `detector` | the preamplifier's tails, source resistors and capacitors, the three input pairs (`cc_pair`) with a load string on either side of the next pair, the rectifier pair and its replica (`cc_pair`), the common-mode, load and feedback strings, the filter and Miller capacitors, the gain stage's pair and mirror, the bias core (`quad` and PMOS `mirror`), start-up and enable devices (`device_rows`), each in its own ring; 91 x 594 um | `outp`, `outn`, `det_en`, `det_out`, `vdd`, `vss` |
| `track_hold` | the hold capacitor (`cmim_array`, 16 units of 6.5 x 6.5 um), the NMOS and PMOS halves of the switch (`hold_switch`) | `det_out`, `sample`, `det_held`, `vdd`, `vss` |

The two outputs of the balun run on Metal5 spines at 2.4 um on either side of the axis, from the main pair's drain tracks over the loads' source tracks to the bottom-plate tracks of the gate-source capacitors, so that both have the same length, the same crossings and each other as their neighbour. The tail node is a Metal5 plate over the auxiliary pair and the replica, risen to the main pair's lower source track; M8's drain tracks and Cs join it on a Metal4 bus, since M8 is a current source and Cs is far larger than the bus's few ohms matter to. M9, M8 and the replica are drawn by one procedure, `draw_tail_mirror` in `layout/parts.tcl`, which the test cell `mirror_tail` calls too, and the array's source tracks reach `vss` through a Metal5 plate over the array, risen at 3 um steps (`tail_ground`), so that every unit's source current leaves its track within a few um. Every junction of the composed wiring is an array of via cuts, because each cut is 9 to 20 ohm in the kit's extraction and each output node is only about 100 ohm at 1 GHz. `doc/sizing.md` holds the extracted balun against the sizing study.

`doc/trim_dac.md` is the trim DAC's guide and `doc/detector.md` the detector's and the hold's, each with its measured figures. `signoff/vva.toml` signs off the six cells in DRC, LVS and extraction, and holds the tile's rows. `input_bias` is extracted with capacitance only, since Magic's resistance extraction can fail on a cell with no MOS, and so are `detector` and `track_hold`, whose nodes sit behind kilohms and whose 10,000 extracted resistors made one transient of their bench run for over 12 minutes. `vva_tile` has no layout yet (`layout = ""`), so the rows that run on the tile are held to its schematic.

| Bench | Runs on | Prints |
|---|---|---|
| `bench/balun.sp` | one extracted balun fed by one extracted bias cell on its own supply, control at 0.7 V, 270 fF on each output, gates driven from 50 ohm at the common mode | `phase_error_deg` (row balun_phase_error), gains, imbalance, supply current, and the tail's ratio against the reference current that the bias cell hands the balun (`tail_ratio_error_pct`) |
| `bench/baluns.sp` | two extracted baluns with their extracted bias cells, wired as the tile with crossed outputs, behind the extracted input network, VB5 on an ideal 0.7 V source (ratiometric), `vctrl` at 0 V, 270 fF on each output | `gain_max_db`, `bw_ghz` and `phase_error_deg` at maximum gain (rows baluns_max_gain, baluns_bandwidth, baluns_phase_error and baluns_phase_error_mc), each taken as `bench/tile.sp` takes it, and `imbalance_db` |
| `bench/dac.sp` | the extracted trim DAC over its 32 codes in one DC sweep | `dnl_lsb` (rows dac_dnl and dac_dnl_mc), `inl_lsb`, `vb5_mid_v`, `switch_ratio_pct` (row dac_switch_ratio) |
| `bench/det.sp` | the extracted detector and hold, the tile's outputs stood in for by a source at the tile's output common mode behind its output impedance, a 1 GHz residual of the study's residual per LSB times the distance to the null | `step2_mv` (rows det_step2, det_step2_mc, det_step2_crossing), `range_fall_mv` (det_range_fall, det_range_fall_crossing), `pedestal_mv` and `droop_mv` (det_pedestal, det_droop), `settle_ns`, `idd_ua` |
| `bench/tile.sp` | the tile schematic over the 32 codes on its trim inputs, with VB5 from the trim DAC's schematic | `range_db`, `range_uncal_db`, `gain_max_db`, `bw_ghz`, `phase_error_deg`, `idd_min_gain_ma`, `trim_dnl_lsb` on the tile's VB5 node, and the best code (`best_code`, also printed as `trim_code`) |

`tests/test_tile_bench.tcl` runs `bench/tile.sp` on a stand-in tile whose gains follow a formula and holds every printed figure against the same formula, with the outputs in both orders, the best code at either end, a range set by a neighbour, and a missing or undriven tile. Two of its cases give the stand-in's DAC one uneven step, larger and smaller, and hold `trim_dnl_lsb` against the hand value. It also checks that `bench/tile.sp` types no divider fraction, since the taps now live only in the trim DAC, and holds the common-mode fraction typed in the balun bench against the size table. `tests/test_dac_bench.tcl` does the same for `bench/dac.sp` against a nodal solution of an ideal ladder in Tcl, and `tests/test_baluns_bench.tcl` for `bench/baluns.sp` against stand-in baluns whose outputs have a pole and a gain each, with either output the worse, gain and bandwidth worse on different outputs, and a missing bias cell or an undriven output, which must void the run. `tests/test_det_bench.tcl` runs `bench/det.sp` on a square-law stand-in detector and an ideal hold with a known leak and offset, and holds each figure against its hand value, with twice the gain, a falling output, the least fall at the top and at the bottom of the staircase, and a hold without its held port, which must void the run; it also holds the deck's drive against the study's table in `doc/sizing.md`. `tests/test_det_hand.tcl` holds the bench's two-unit step on the schematic cells at tt against the hand calculation of `sizing/det_hand.tcl`. The four bench tests on stand-ins share the runner in `tests/common.tcl`. The ring check reads one rule file for each part (`check/rules/CELL_PART.toml`), since each part has its own ring. It does not check that the composed cell holds no device outside its parts.

## Test cells and their figures

You check the test cells with `signoff run signoff/primitives.toml`. It runs DRC, LVS and extraction on each cell, then runs the benches in `bench/` on the extracted netlists at tt, ss and ff. Unless a sentence names another source, the figures in this section come from that run on 2026-12-23, on layouts built from the size table of that day's sizing study.

| Cell | Contents | Offset (limit 200 uV) | Drain capacitance mismatch (limit 2 %) |
|---|---|---|---|
| `quad_core` | M4 and M6 of one balun, 256 um each, shared source `s` | 0.41 uV | 0.02 % |
| `pair_load` | the two active-inductor loads, 160 um each, sources at the outputs | 37 uV | 0.99 % |

| Cell | Contents | Figure | Worst | Limit |
|---|---|---|---|---|
| `mirror_tail` | the balun's tail mirror as the balun draws it: M9 and M8 at 1:8 (2 and 16 units of 4 fingers of 5 um, L 1 um, in two rows), the replica MR, and a ground plate over the array | ratio error, reference current into the replica's drain, output on the quad's tail node | 0.46 % (ss) | 1 % |
| `mirror_bias_p` | PMOS mirror of a bias cell, 1:2, L 2 um, in an n-well ring | ratio error, output into the replica's drain | 0.35 % (ff) | 1 % |
| both mirrors | | largest source-terminal drop from the supply pin | 0.42 mV | 2 mV (own row) |
| `mirror_tail` | | ratio error at -40 and 85 C and 1.14 V | 1.18 % (ss, -40 C), not met | 1 % (own row) |
| `mirror_tail` | | replica's VDS over its saturation voltage at -40 and 85 C and 1.14 V | -92 mV (ff, 85 C), not met | 0 mV (own row) |
| `rppd_string` | the five R-2R legs of the trim DAC, one bar of 0.5 x 80 um a 2R leg | INL against the line through codes 0 and 31 | 0.00003 LSB | 0.25 LSB |
| `rppd_string` | | the same on 40 mismatch samples at tt | 0.077 LSB | 0.25 LSB (own row) |
| `cmim_array` | the input coupling capacitor (403 units of 5 x 5 um, 15.9 pF extracted at tt) around a 1:4 ratioed section, in a ring of dummy units | ratio error of the 4-unit section against the 1-unit section | 0.12 % (ff) | 1 % |
| `cmim_array` | | the same on 40 mismatch samples at tt | 0.56 % | 1 % (own row) |

The figures are the worst of tt, ss and ff, on netlists extracted with R and C. The pair's offset of 37 uV is what is left after its drain ports were balanced, with each load carrying 0.97 mA at tt (read from an earlier run's tt deck with a current print added). For the 40 um loads of the earlier size table the balance took it from 70 uV (both ports on the centre line) to 3 uV. It was not measured on the centre line at the present sizes.

`hold_switch` is the hold's NMOS half, drawn as `track_hold` draws it; like `switch_row` it has no bench and is judged in DRC, LVS and extraction.

`switch_row` is the trim DAC's PMOS switch row, drawn as the DAC draws it. It has no bench: the run passes it through DRC, LVS and extraction (1,126 fF of wiring) and reports its area of 5,657 um2. The DAC's own bench measures its gates.

`quad_core`, `pair_load` and `mirror_tail` are drawn with the track widths of the balun's parts, which `layout/parts.tcl` gives to both, so that each test cell is the part that the tile uses (for the main pair, 0.8 um signal tracks and 2 um source tracks).

The mirror bench measures each mirror where the tile uses it. The bias mirror's output enters the replica's drain `nb`, as the bias cell hands its current to the balun, and the tail mirror's output is the tail node of `quad_core`, whose gates sit at the input common mode and drains at the output common mode, with a stand-in for the auxiliary pair taking its share of the current. The replica's gate sits at the input common mode too. The bench runs at the balun's operating point at tt: the input common mode is 0.667 of `vdd` and the output 0.545, 144 uA goes into the bias mirror (the extracted balun's V-to-I current), and the auxiliary pair takes 0.152 of the tail (the sizing study's balun). It reads the replica's saturation voltage from a probe device of the replica's size held at the replica's terminal voltages, which stands in the bench only (signoff notes it as a kit device in no layout).

| Corner | Tail mirror over its ratio | Bias mirror over its ratio | Tail node | M9's drain | Replica over its saturation voltage |
|---|---|---|---|---|---|
| tt | -0.20 % | +0.01 % | 0.291 V | 0.292 V | 15.6 mV |
| ss | -0.46 % | -0.27 % | 0.273 V | 0.278 V | 64.6 mV |
| ff | -0.10 % | +0.35 % | 0.304 V | 0.302 V | -17.6 mV |

M9 sits under the replica, so its drain follows the tail node, and the tail's ratio rests on matching, not on M8's gds. What is left is mostly M8's drain wiring, which carries the whole tail current and puts M8's drains about 4 mV below M9's at tt; `tests/test_mirror_figures.tcl` holds the error against a hand calculation from those drops (doc/sizing.md, Tail mirror). The PMOS mirror has L 2 um, and M12 runs at the VSG that gives its diode the VSD of M13's output. At ff the replica is out of saturation by 18 mV with the ratio still within 0.10 %; at the crossings the ratio misses at ss, -40 C and the replica's margin at 85 C, both rows listed in `signoff/pending`. The same bench prints the source-terminal drop through `check/source_drop.tcl`, and the fault `ring_port_label` in `signoff/primitives.toml` moves the tail mirror's ground port from its plate onto the array's ring, which the drop row must catch.

The cap_cmim bench drives one section's top plate at a time at 10 MHz and reads the current into its own bottom plate, with every other net held at 0 V, so that only plate-to-plate capacitance counts. The array is extracted with capacitance only (`parasitics = "c"` for that cell), because Magic's resistance extraction can fail on a cell with no MOS. The bench prints the extracted unit, 38.95 fF at tt. `tests/test_cmim_figures.tcl` holds the unit against the kit's area and edge capacitance (38.30 fF), and the ratio against known capacitors added across either section.

The array spends much of its area on the dummy ring and the channels. It holds the 403 units of the coupling capacitor that the sizing study chose and the 5 of the ratioed section. The cell script lays them out in the squarest grid of odd sides that holds them, here 17 rows of 25, and fills the 17 spare places with extra dummies, 8 at the start of the first row and 9 at the end of the last, so that the grid is point-symmetric about the section but for one unit. This one array is already larger than the tile's area row (20,000 um2, a stretch row).

## Ring and dummy check

`check/rings.py` reads a cell's GDS with KLayout and the cell's rule file in `check/rules/`, which names each device group (nmos, pmos, rppd or cmim), the ring it needs (`sub` for a ptap ring, `nwell` for an ntap ring in n-well) and how many dummies deep each row end or grid edge must be. Run it as `$PYTHON_EXE check/rings.py build/gds/CELL.gds check/rules/CELL.toml`. A cell that holds a device kind that no group names fails.

| Item | Counts only when |
|---|---|
| ring | one closed tap polygon whose hole holds every device of the group, with a contact to Metal1 on each of its four sides |
| MOS dummy | the unit at the row end has its gate on the ring's net, and the same W, L, finger direction and gate-contact side as the first device in from that end |
| rppd dummy | the bar at the row end has both heads on the ring's net, and the same W and L as its neighbour |
| cmim dummy | every unit on the grid's edge has both plates on the ring's net, and the same W and L as its neighbours |

It exits 0 when every group passes, 1 with one line per problem naming the cell, the group and the ring side or the dummy, and 2 on an input it cannot use (a missing, empty or garbled GDS or rule file, or a rule file that names a cell the GDS does not hold). `tests/test_rings.sh` runs it on every test cell and on broken copies made by the patches in `tests/cases/rings/`, and the fault `ring_removed` drops the ring call from `pair_load`, which `make check-rings` must catch.

## Folders

| Folder | Contents |
|---|---|
| `layout/lib/` | the generator library |
| `layout/cells/` | one build script for each cell |
| `schematic/` | schematic scripts, one subcircuit each |
| `sizing/` | the sizing study, its targets and the size table it writes, the operating-point sweeps, the gm/ID check, the balance equations, the net contribution study of an extracted cell, the ngspice helpers and the crossing probe of a V-to-I device |
| `bench/` | ngspice decks that signoff runs |
| `check/` | own checks: the ring and dummy check with its rule files, GDS XOR, extracted-netlist reading, and the source-terminal drop of a bench run |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the sizing study's guide |
| `tests/` | own tests, each ending with a `CASES` line that `tests/run` checks; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
