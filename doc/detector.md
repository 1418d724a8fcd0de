# Residual detector and track-and-hold

The detector tells the calibration whether the tile's differential residual fell after a code change. It senses `outp` minus `outn`, squares it, filters it and amplifies the result to a DC level on `det_out` that rises with the residual. The track-and-hold keeps the level of the last code on `det_held`, so that a comparator can ask whether `det_out` is now below it. Both cells are drawn from the library's generators and signed off in `signoff run signoff/vva.toml`.

## Circuit

| Block | Devices | What it does |
|---|---|---|
| bias | beta multiplier MA, MK (quad, 1 to 8) over RS, PMOS mirror PA, PB; start-up SP, SN, SU; enable EN | sets a current that follows absolute temperature over an rppd resistor, so that each stage's gm times its rppd load holds over corners; `det_en` low turns it off |
| tails | T1A to T6, mirrors with their gate on the bias | one tail for each half of each preamplifier stage, the rectifier's sink, the gain stage's tail and output sink |
| preamplifier | three stages M1 to M3 (`cc_pair`) over rppd loads RL1 to RL3; each stage's two sources joined by RD (rppd) and CD (cap_cmim) | a differential gain of 15 at 1 GHz on the schematic and 6.5 on the extracted cell; at DC the source resistor cuts each stage's gain to about 1.3, so the pairs' offsets do not pile up ahead of the rectifier |
| rectifier | QA, QB (gates on the last stage's outputs) against the replica QR (gate on their common mode through RCA, RCB), one sink | weak-inversion square law; the sink hands the pair half of its rise in current and takes as much from the replica |
| filter | RRA, RRB (rppd loads) with CFA, CFB (cap_cmim) | the RC filter of the pair's and the replica's currents |
| DC gain stage | two-stage amplifier O1 to O6, Miller CM with RZ; R2 from `det_out` to `rect`, R3 from `vdd` to `rect` | holds `rect` on the replica's `rref`, so that the pair's extra current flows through R2; R3 sets `det_out` at no residual |
| track-and-hold | transmission gate SN, SP (2 um each) with half-size dummies DN, DP, clock inverter and buffer (`hold_switch`), hold capacitor CH (16 cap_cmim units, about 1 pF) | tracks while `sample` is high and holds from its falling edge |

Every size comes from the size table (`sizing/sizes.tcl`, entries d* and h*), which `make sizing` writes from `sizing/targets.tcl`.

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| `detector` | `outp`, `outn` | input | the tile's outputs, DC-coupled |
| | `det_en` | input | enables the bias, high during calibration; low, the detector draws no current |
| | `det_out` | output | DC level that rises with the differential residual at 1 GHz |
| | `vdd`, `vss` | supply | 1.2 V and ground |
| `track_hold` | `det_out` | input | the detector's output |
| | `sample` | input | high to track, hold from its falling edge |
| | `det_held` | output | the level at the last falling edge of `sample` |
| | `vdd`, `vss` | supply | 1.2 V and ground |

## Using it in the calibration

Hold `det_en` high for the whole search. Start the search only after the tile has settled from power-up and `det_out` from `det_en` rising with the tone on. Both take far longer than a code step, and neither time is measured yet. After each code change, wait until `det_out` has settled (see Wait after a code change) before the comparator reads `det_out` against `det_held`, then pulse `sample` so that the hold takes the new code's level. A level is taken only at the falling edge of `sample`, and the comparison is `det_out` below `det_held` for a fall. The detector's own offset is the same in both values of a comparison, so it cancels; it only moves where `det_out` sits in its range.

## Measured figures

The bench `bench/det.sp` drives `outp` and `outn` from an ideal source at the tile's output common mode (0.654 V) behind the tile's output impedance at 1 GHz (43.6 ohm and 0.96 nH), with a 1 GHz differential residual of |code - null| times 0.550 mV, the residual per LSB that the sizing study finds on the tile schematic for the 100 mV calibration tone at `in` (doc/sizing.md, Residual at the detector). It holds code b+2 with the null midway between b and b+1 until the hold, then code b+1 for 80 ns, then a staircase from 16.5 to 0.5 LSB units in one-unit steps of 30 ns. The null sits half a code beyond the best code, so the last step of every sweep is the two-unit step, and the sweep from code 18 to a best code of 2 and the one from 16 to 29 share the staircase's levels.

| Figure | Definition | Row |
|---|---|---|
| `step2_mv` | fall of `det_out` from code b+2 to b+1 | at least 2 mV at tt, ss, ff and on 40 mismatch samples |
| `range_fall_mv` | least fall of the staircase's sixteen steps | at least 2 mV at tt, ss, ff |
| `pedestal_mv` | `det_held` after the hold against `det_out` before it | at most 0.5 mV |
| `droop_mv` | change of `det_held` over the 80 ns step | at most 0.5 mV |
| `settle_ns` | time from the code change until `det_out` stays within a quarter of the step of its final level | printed |
| `idd_ua` | supply current of both cells | printed |

On the extracted cells (capacitance only), from `signoff sim signoff/vva.toml det --samples 0`, 2026-12-23:

| Figure | tt | ss | ff |
|---|---|---|---|
| `step2_mv` | 2.69 | 2.64 | 2.92 |
| `range_fall_mv` | 2.98 | 3.12 | 3.12 |
| `pedestal_mv` | 0.19 | 0.09 | 0.38 |
| `droop_mv` | 0.009 | 0.008 | 0.010 |
| `settle_ns` | 10.8 | 18.0 | 6.4 |
| `idd_ua` | 385 | 386 | 369 |

On 40 fixed-seed mismatch samples at tt (`signoff run signoff/vva.toml`, row det_step2_mc, 2026-12-23) the two-unit step runs from 1.90 to 4.67 mV, and 2 samples fall under the 2 mV row, which stays open in `signoff/pending`. The rectifier's offset moves `det_out`'s level by about 200 mV sigma, so some samples sit where the gain stage's output loses gain (see Sizing). `settle_ns` reaches 21 ns on one of those samples.

## Wait after a code change

On the bench, whose residual steps at once, the longest `settle_ns` is 21 ns, on a mismatch sample at tt, and 18 ns at ss. On the tile a code step reaches the residual through VB5 and balun A's bias, which settle more slowly, and a 25 ns wait fails: after the step into the best code the comparison has the wrong sign at tt, ss and ff. The wait that the tile needs is not measured yet. The hold tracks through 2 um switches into 1 pF behind the detector's output, so keep `sample` high for at least 40 ns. From a hold capacitor at 0 V, 40 ns of tracking left 0.23 mV and 20 ns left 18 mV (the bench on the schematic cells at tt, a scratch variant of its `sample` source). The calibration's budget of one 10 ns FSM clock for the detector's settling is therefore not met. A step takes at least 65 ns, so the calibration transient of at most 350 ns that the architecture plans holds at most five steps, and the calibration bench must be planned on these times.

## Crossings

The specification allows -40 to 85 C and a supply 5 % low, and the locked corners pair ss with 85 C and ff with -40 C (design review S1). The two crossings that add the shifts run the bench unchanged, with the tt drive, and once more with the crossing's own drive from the sizing study's table (doc/sizing.md, Residual at the detector). The commands are `signoff sim signoff/vva.toml det --corner ss --samples 0 --at temp=-40 --at vdd=1.14` and `... --corner ff ... --at temp=85 --at vdd=1.14`, the second pair with `--at lsb=0.821m --at cm=0.539` and `--at lsb=0.378m --at cm=0.668` (2026-12-23).

| Figure | ss, -40 C, 1.14 V | ff, 85 C, 1.14 V | ss, own drive | ff, own drive |
|---|---|---|---|---|
| `step2_mv` | 1.32 | 3.65 | 1.63 | 1.70 |
| `range_fall_mv` | 1.51 | 4.01 | 1.86 | 1.89 |
| `settle_ns` | 7.3 | 15.4 | 7.9 | 7.5 |
| `idd_ua` | 235 | 533 | 222 | 534 |

At ss and -40 C the bias current falls to 61 % of tt and the first stage's tail runs short of headroom, so the step misses even with the crossing's larger residual per LSB. At ff and 85 C the detector meets both rows with the bench's drive, but the tile's own residual per LSB there is 0.378 mV, and with it the step is 1.70 mV. The rows det_step2_crossing and det_range_fall_crossing (ss and ff, each at -40 and 85 C and 1.14 V) run in CI with the bench's drive, and both stay open in `signoff/pending`.

## Hand check

`tests/test_det_hand.tcl` holds `step2_mv` of the bench, run on the schematic cells at tt, against a hand calculation from the operating point. The rectifier's conversion gain is the second derivative of one rectifier device's current, taken over 5 mV either side of its gate bias on a lone device at the device's own terminal voltages (I'' = 3.63 mA/V2). Each device sees half the differential amplitude, so the pair on a fixed source gains I'' A^2 / 8. The DC gain is the gain stage's transimpedance from the pair's current to `det_out`, half the difference of the transimpedances from a current drawn out of `rect` and out of `rref` (240 kohm), since the shared sink hands the pair half of the rise and takes as much from the replica. A is the residual per LSB times the preamplifier's differential gain at 1 GHz (15.2 on the schematic), and two square-law units are 1.5^2 - 0.5^2. The hand value is 15.15 mV and the bench reads 14.93 mV. The test fails a bench value outside 15 % of the hand value, so a factor of 2 either way or a falling output is caught, and it fails on a garbled bench value or a missing second derivative.

## Sizing

The budgets are the architecture's: two square-law units must be four times the comparator's 0.5 mV hysteresis at every corner and on every mismatch sample, and no step from code 18 down to a best code of 2 may fall by less. With a null half a code beyond the best code the last step of that sweep is two units too, so both rows ask for about 1 mV a unit while the first step from 18 asks for 16.5^2, about 270 units, of output range.

The gain from the tile's outputs to the rectifier sets both the step and the offset. A weak-inversion rectifier turns a threshold mismatch of its devices into the same output as a residual of 16 nUt times the mismatch over the square of the amplitude a unit brings, whatever its current, so the preamplifier must give the unit amplitude, and the output range must hold the offset's spread beside the 270 units. The choices:

| Choice | Why |
|---|---|
| beta-multiplier bias | its current follows absolute temperature over an rppd resistor, so each stage's gm times its rppd load holds over corners; with a resistor-set current the two-unit step spread 2.2 times from ss to ff |
| three preamplifier stages, each with its sources split by RD and joined by CD at the tone | two stages with shared tails amplified their own offsets about 30 times at DC, which moved `det_out` by 316 mV (sigma over 40 samples of the schematic, clipped at the rails) |
| rectifier pair against a replica on one sink | the sink holds the two branches' sum, so the replica's branch moves opposite to the pair's and the gain stage reads both |
| R2 from `det_out` to `rect`, R3 from `vdd` to `rect` | R2 sets the transimpedance and R3 the output level at no residual; both are bars of one rppd unit |
| 2 um hold switches into 1 pF | the detector's output impedance at the switching edge is kilohms, so 8 um switches kicked `det_out` and left a pedestal of 0.4 to 3.7 mV on the schematic; on the extracted cell 2 um switches left 0.3 to 1.1 mV into 0.27 pF, and 1 pF brings it under 0.4 mV |

The extracted preamplifier gives 6.5 at 1 GHz against 15.2 on its schematic, because each of the six stage outputs carries 13 to 21 fF of wiring (the rectifier pair alone puts about 8 fF on its gates). R2 and R3 were chosen on the extracted cell, with the hold's earlier 8 um switches and 0.27 pF, on 40 mismatch samples at tt with `signoff sim signoff/vva.toml det --samples 40 --corner tt --at range=0` (2026-12-23):

| R2, R3 (bars of 40 kohm) | sigma of `det_out` | `step2_mv`, least of 40 | samples under 2 mV | the failing samples |
|---|---|---|---|---|
| 8, 6 | 288 mV | 1.09 | 2 | clipped at the bottom |
| 7, 7 | 205 mV | 0.32 | 2 | clipped at the top |
| 7, 6 | 185 mV | 0.99 | 2 | clipped at the top |
| 6, 6 | 155 mV | 1.59 | 5 | not clipped; the step varies with the output's level |
| 6, 5 (chosen) | 202 mV | 1.90 | 2 | not clipped; the step varies with the output's level |

No choice of R2 and R3 puts every sample's level inside the output's linear range. What would close the row is a smaller offset against a larger unit: less wiring on the stage outputs (the schematic's gain of 15 would cut the offset five times against the unit), or an auto-zero of the gain stage at each sample, which needs `sample` in the detector.
