* det: residual detector and track-and-hold at the calibration tone
* The tile's outputs are stood in for by an ideal source at the tile's
* output common mode behind the tile's output impedance at 1 GHz, both
* from the sizing study on the tile schematic at vctrl full scale and the
* null (doc/sizing.md, Residual at the detector). The differential
* residual is |code - null| LSB units times the residual per LSB that the
* study predicts for the 100 mV calibration tone at in; the bench drives
* the units directly.
*
* Timeline: code b+2 (1.5 units) until the hold, code b+1 (0.5 units) for
* one step, then the range staircase from 16.5 units down to 0.5 units in
* one-unit steps, its first level held longer to settle from the jump. A null half a code beyond the best code makes the last
* step of every sweep the two-unit step of the near-null case, and the
* sweep from code 18 to a best code of 2 and the one from 16 to 29 share
* these levels (16.5 and 13.5 units down to 0.5), so one staircase holds
* both. Set range=0 to stop after the near-null step.

.param cm = 0.654
.param rout = 43.6
.param lout = 0.96n
.param lsb = 0.550m
.param ftone = 1e9
.param twindow = 2n
.param tfirst = 150n
.param tstep = 80n
.param tlead = 80n
.param tplateau = 30n
.param range = 1

Xdet outp outn det_en det_out vdd vss detector
Xhold det_out sample det_held vdd vss track_hold

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Ren en det_en 100

* residual: units of the LSB residual, then the tone on both outputs
Vunits units 0 pwl(0 1.5 {tfirst} 1.5 {tfirst + 0.1n} 0.5
+ {tfirst + tstep} 0.5 {tfirst + tstep + 0.1n} 16.5
+ {tfirst + tstep + tlead + 0 * tplateau} 16.5 {tfirst + tstep + tlead + 0 * tplateau + 0.1n} 15.5
+ {tfirst + tstep + tlead + 1 * tplateau} 15.5 {tfirst + tstep + tlead + 1 * tplateau + 0.1n} 14.5
+ {tfirst + tstep + tlead + 2 * tplateau} 14.5 {tfirst + tstep + tlead + 2 * tplateau + 0.1n} 13.5
+ {tfirst + tstep + tlead + 3 * tplateau} 13.5 {tfirst + tstep + tlead + 3 * tplateau + 0.1n} 12.5
+ {tfirst + tstep + tlead + 4 * tplateau} 12.5 {tfirst + tstep + tlead + 4 * tplateau + 0.1n} 11.5
+ {tfirst + tstep + tlead + 5 * tplateau} 11.5 {tfirst + tstep + tlead + 5 * tplateau + 0.1n} 10.5
+ {tfirst + tstep + tlead + 6 * tplateau} 10.5 {tfirst + tstep + tlead + 6 * tplateau + 0.1n} 9.5
+ {tfirst + tstep + tlead + 7 * tplateau} 9.5 {tfirst + tstep + tlead + 7 * tplateau + 0.1n} 8.5
+ {tfirst + tstep + tlead + 8 * tplateau} 8.5 {tfirst + tstep + tlead + 8 * tplateau + 0.1n} 7.5
+ {tfirst + tstep + tlead + 9 * tplateau} 7.5 {tfirst + tstep + tlead + 9 * tplateau + 0.1n} 6.5
+ {tfirst + tstep + tlead + 10 * tplateau} 6.5 {tfirst + tstep + tlead + 10 * tplateau + 0.1n} 5.5
+ {tfirst + tstep + tlead + 11 * tplateau} 5.5 {tfirst + tstep + tlead + 11 * tplateau + 0.1n} 4.5
+ {tfirst + tstep + tlead + 12 * tplateau} 4.5 {tfirst + tstep + tlead + 12 * tplateau + 0.1n} 3.5
+ {tfirst + tstep + tlead + 13 * tplateau} 3.5 {tfirst + tstep + tlead + 13 * tplateau + 0.1n} 2.5
+ {tfirst + tstep + tlead + 14 * tplateau} 2.5 {tfirst + tstep + tlead + 14 * tplateau + 0.1n} 1.5
+ {tfirst + tstep + tlead + 15 * tplateau} 1.5 {tfirst + tstep + tlead + 15 * tplateau + 0.1n} 0.5)
Bp sp 0 v = {cm} + 0.5 * {lsb} * v(units) * sin(2 * pi * {ftone} * time)
Bn sn 0 v = {cm} - 0.5 * {lsb} * v(units) * sin(2 * pi * {ftone} * time)
Rp sp xp {rout}
Lp xp outp {lout}
Rn sn xn {rout}
Ln xn outn {lout}

* sample: track from the start, hold from 1 ns before the code change; the
* control inputs are driven through 100 ohm, as from a logic gate
Vsample drive 0 pwl(0 {vdd} {tfirst - 1.1n} {vdd} {tfirst - 1n} 0)
Rsample drive sample 100

.csparam tfirst = {tfirst}
.csparam tstep = {tstep}
.csparam tlead = {tlead}
.csparam tplateau = {tplateau}
.csparam range = {range}
.csparam twindow = {twindow}

.control
* run to the end of the near-null step, or of the staircase
let span = tfirst + tstep + range * (tlead + 16 * tplateau)
tran 40p $&span 0 40p

* near-null step: levels over a window before the hold and at the end of
* the step, whole periods of the tone's ripple
let t2 = tfirst - 2n
let t1 = t2 - twindow
let t3 = tfirst + tstep - twindow
let t4 = tfirst + tstep
meas tran before avg v(det_out) from=$&t1 to=$&t2
meas tran after avg v(det_out) from=$&t3 to=$&t4
let step2_mv = (before - after) * 1000
meas tran supply avg i(vdd) from=$&t1 to=$&t2
let idd_ua = -supply * 1e6

* hold: pedestal against the level held, then droop over the step
let t5 = tfirst + 1n
let t6 = tfirst + 3n
meas tran held_early avg v(det_held) from=$&t5 to=$&t6
meas tran held_late avg v(det_held) from=$&t3 to=$&t4
let pedestal_mv = abs(held_early - before) * 1000
let droop_mv = abs(held_late - held_early) * 1000

* settling: the last time after the code change that det_out lies outside
* a band of a quarter step about its final level
let band = abs(before - after) / 4
let outside = (abs(v(det_out) - after) gt band) * (time gt tfirst) * (time lt t4)
let last = vecmax(outside * time)
let last = (last + tfirst + abs(last - tfirst)) / 2
let settle_ns = (last - tfirst) * 1e9
print step2_mv pedestal_mv droop_mv settle_ns idd_ua

* range: the least fall of the staircase's sixteen steps
if range > 0
  let levels = vector(17)
  let k = 0
  while k < 17
    let tb = tfirst + tstep + tlead + k * tplateau
    let ta = tb - twindow
    meas tran level avg v(det_out) from=$&ta to=$&tb
    let levels[$&k] = level
    let k = k + 1
  end
  let falls = levels[0,15] - levels[1,16]
  let range_fall_mv = vecmin(falls) * 1000
  let range_top_v = levels[0]
  print range_fall_mv range_top_v
end
.endc
.end
