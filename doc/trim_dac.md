# Trim DAC

The trim DAC `trim_dac` sets VB5, the control of balun A's bias cell, from a 5-bit code. VB5 is vdd × (19 + code / 8) / 36, so code 16 gives 0.700 V at 1.2 V and one LSB is 4.167 mV. The output follows `vdd`, as `vctrl` does, so the null keeps its code when the supply moves. The sizing study chose the span (its guide, doc/sizing.md, section Trim DAC).

## Circuit

An rppd divider of 36 equal bars runs from `vdd` to `vss`. The high tap `th` sits 13 bars down (23/36 of vdd) and the low tap `tl` 4 bars below it (19/36 of vdd). The middle is an even count of bars, so that both taps leave the serpentine string at its top. A 5-bit R-2R ladder of rppd bars spans the two taps. Each 2R leg is one bar and each R section two bars in parallel, so the LSB leg is a single device and a short across it changes the netlist as well as the steps. The termination leg ends on `tl`.

Each leg end is switched to `th` when its bit is set and to `tl` when it is clear, by a transmission gate on each side. The termination leg carries the same pair of gates, the low one held on and the high one off, so that every 2R leg has one gate in series. Two inverters on each bit give the inverted and buffered bits that drive the gates, so each code input sees one small inverter. A cap_cmim filter from VB5 to `vss` keeps RF off the bias cell's input.

| Part | Size (from `sizing/sizes.tcl`) |
|---|---|
| divider bar (`rdivider`) | rppd 2.0 × 2.1 um, about 305 ohm by the kit's model, 36 bars |
| ladder bar (`rladder`) | rppd 0.5 × 80 um, about 41 kohm by the kit's model, 14 bars and 2 dummies |
| gate, NMOS half (`msn`) | 2 units of 4 fingers of 2 um, L 0.13 um (16 um) |
| gate, PMOS half (`msp`) | 6 units of 4 fingers of 8 um, L 0.13 um (192 um) |
| inverter (`min`, `mip`) | one unit of each (8 um NMOS, 32 um PMOS) |
| filter (`cfilter`) | 2 cap_cmim units of 5 × 5 um |

The ladder draws a current from `th` to `tl` that changes with the code, and that current moves the taps through the divider's own resistance. The steps then change at the major transitions, by an amount that grows with the ratio of tap resistance to leg resistance. The long ladder bar and the short divider bar keep that ratio near 2.6 % (about 1.08 kohm at the taps, four bars against the other 32, against 41 kohm). It was 1.4 % with the earlier divider of 24 bars, whose middle was 2 bars, and the DNL rose with it from 0.20 to 0.36 LSB. The divider draws about 0.11 mA at 1.2 V (36 bars of 305 ohm). Near 0.7 V the NMOS half of a gate has little overdrive, so the PMOS half carries most of the conductance, and it is sized for the cold slow corner at 1.14 V.

VB5 sees the ladder's output resistance, about 21 kohm, with the filter and the bias cell's gate on it. Its settling after a code step was not measured here; the calibration bench will time it.

## Ports

| Port | Direction | Function |
|---|---|---|
| `code0` … `code4` | input | trim code, `code0` the LSB, 1.2 V CMOS levels |
| `vb5` | output | trim voltage to balun A's bias cell |
| `vdd`, `vss` | supply | 1.2 V and ground; `vss` also ties the substrate rings |

In the tile the code inputs are the ports `trim0` to `trim4`.

## Layout

`layout/cells/trim_dac.tcl` stacks five parts on one axis, each in its own ring: the filter, the divider, the ladder, the NMOS switch row and the PMOS switch row. Each net joins its parts through a Metal4 bus beside the stack. The ladder's ports reach out in steps of 1.2 um (`stub_stagger`), so that runs from neighbouring ports never meet. The cell measures 162 × 216 um (34,966 um2 in `signoff run`), most of it the 80 um ladder and the bus fans.

The switch rows come from `pigtail::switch_row`, which draws one type's gate halves and the bit inverters of a list of legs from one unit, in rows with a dummy at each row end. `pigtail::table_switch_row` takes the units from the size table. The legs are split over two rows (the termination with bits 0 and 1, then bits 2 to 4), so that every PMOS unit stays within 20 um of the n-well tie (rule LU.a). The test cell `switch_row` in `signoff/primitives.toml` is the DAC's PMOS row as the DAC draws it. `make check-rings` reads one rule file for each part (`check/rules/trim_dac_*.toml`), and `make rerun` draws the DAC and the test cell twice.

## Measured figures

The bench `dac` (`bench/dac.sp`) sweeps the 32 codes on the extracted `trim_dac` in one DC sweep and prints `dnl_lsb` (largest step over the mean step, less one), `inl_lsb` (against the line through codes 0 and 31), `vb5_mid_v` (code 16) and `switch_ratio_pct` (worst gate on-resistance over its leg bar, from the DC drops at the codes where that leg alone is on `th` or on `tl`). The figures below come from `signoff sim signoff/vva.toml dac` at each corner with `--samples 0`, and at tt with `--samples 40`, on 2026-12-23.

| Figure | tt | ss | ff | 40 samples at tt | Row |
|---|---|---|---|---|---|
| `dnl_lsb` | 0.354 | 0.347 | 0.364 | 0.350 to 0.368 | `dac_dnl`, `dac_dnl_mc`: at most 0.5 LSB |
| `inl_lsb` | 0.499 | 0.490 | 0.512 | 0.478 to 0.532 | none |
| `vb5_mid_v` | 0.6997 V | 0.6998 V | 0.6997 V | 0.6977 to 0.7009 V | none |
| `switch_ratio_pct` | 0.218 % | 0.264 % | 0.146 % | 0.228 to 0.234 % | `dac_switch_ratio`: at most 1 % |

The rows are the project's own. `dac_dnl` holds the cell alone to the 0.5 LSB of the specification's `trim_dnl`, and `dac_switch_ratio` to the 1 % that the design gives each gate. On the tile schematic, where VB5 comes from the schematic of this cell, the specification's `trim_dnl` reads 0.326, 0.322 and 0.333 LSB at tt, ss and ff, and the best code is 16 at every corner and 13 to 19 over the 40 samples (bench `tile`, `signoff run signoff/vva.toml` on 2026-12-23). Those rows stay open until the tile is laid out whole.

`tests/test_dac_bench.tcl` runs the same deck on ideal stand-ins and holds every figure against a nodal solution in Tcl. One leg is made 10 % larger and then 10 % smaller, and a case just over 0.5 LSB must read over it. Two legs carry gates of unequal resistance, in both orders. A missing cell, an undriven VB5 and a sweep that fails at one code must void the run.

## Crossings

These runs were made once, outside CI, on the extracted cell of the same build.

| Condition | `vb5_mid_v` | `dnl_lsb` | `switch_ratio_pct` | Command |
|---|---|---|---|---|
| ss, -40 C, 1.14 V | 0.6648 V | 0.364 | 0.935 % | `signoff sim signoff/vva.toml dac --corner ss --samples 0 --at temp=-40 --at vdd=1.14` |
| ff, 85 C, 1.14 V | 0.6647 V | 0.357 | 0.169 % | `signoff sim signoff/vva.toml dac --corner ff --samples 0 --at temp=85 --at vdd=1.14` |

Both hold the rows. With four PMOS units per gate the slow cold crossing read 1.014 % on the earlier divider of 24 bars, so the PMOS half was raised to five units; on the present divider, whose high tap sits higher, five units read 1.055 %, so it was raised to six. Two runs of the slow cold crossing on two extractions of the same layout read 0.893 and 0.935 %. The ideal level at 1.14 V is 0.665 V.

## Simulation

The extracted cell's resistor mesh holds branches of up to 1e15 ohm, and each code then took about ten times as many Newton iterations. `signoff/vva.toml` therefore sets the options `klu rshunt=1e12` for every bench. The shunt draws 1 pA at 1 V from each node. The bench steps the code in one DC sweep, which starts each code from the last one's solution. One corner took 18 to 26 s through `signoff sim` on this machine with the earlier divider (2026-12-22), and tt with its 40 samples 63 s of wall time and 268 s of CPU time; these were not measured again on the present divider.

## Fault

`tests/faults/dac_lsb_short.patch` adds a Metal1 strap across the LSB bar in the build script. Its entry `dac_lsb_short` in `signoff/vva.toml` must fail LVS of `trim_dac`, and does. Its calibration half stays listed (`plan:fault:dac_lsb_short_cal`) until the calibration bench exists.
