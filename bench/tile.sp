* tile: gain, bandwidth, phase, supply current and trim range
* Each output carries the specification's 200 fF plus the 70 fF that the
* sizing study allows for the detector input and the wiring, which the
* tile schematic does not hold yet. VB5 comes from an ideal source set to
* the trim DAC's codes: the taps of the size table's divider (9, 2 and 13
* bars from vdd down) sit at 13/24 and 15/24 of vdd, and one code is a
* 32nd of the span between them. vctrl is ratiometric, 0.7 V at 1.2 V.

.param cload = 270f
.param tap_low = {13 / 24 * vdd}
.param tap_step = {2 / 24 * vdd / 32}
.param vctrl_full = {0.7 * vdd / 1.2}

X1 in outp outn vctrl vb5 vdd vss vva_tile

Vdd vdd 0 {vdd}
Vss vss 0 0
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}
Vvb5 vb5 0 {tap_low + 16 * tap_step}
Vvctrl vctrl 0 0

.control
set width = 200

* keep the sweep's state in the const plot, since every analysis starts a
* plot of its own
op
let vddv = v(vdd)
setplot const
let tap_low = 13 / 24 * op1.vddv
let tap_step = 2 / 24 * op1.vddv / 32
let vfull = 0.7 * op1.vddv / 1.2
let index = vector(32)
let max_p = 0 * index
let max_n = 0 * index
let min_p = 0 * index
let min_n = 0 * index
let code = 0

* sweep every code at both ends of vctrl, gains of each output at 1 GHz
repeat 32
  let vb = const.tap_low + const.code * const.tap_step
  alter vvb5 dc = $&vb
  alter vvctrl dc = 0
  ac lin 1 1e9 1e9
  let const.max_p = const.max_p + (const.index eq const.code) * db(v(outp) / v(in))
  let const.max_n = const.max_n + (const.index eq const.code) * db(v(outn) / v(in))
  alter vvctrl dc = $&const.vfull
  ac lin 1 1e9 1e9
  let const.min_p = const.min_p + (const.index eq const.code) * db(v(outp) / v(in))
  let const.min_n = const.min_n + (const.index eq const.code) * db(v(outn) / v(in))
  let const.code = const.code + 1
end
setplot const

* best code: least minimum gain of the worse (higher) output
let worse_min = (min_p + min_n + abs(min_p - min_n)) / 2
let range_p = max_p - min_p
let range_n = max_n - min_n
let range_worse = (range_p + range_n - abs(range_p - range_n)) / 2
let best = 0
let code = 0
repeat 32
  set c = "$&code"
  set b = "$&best"
  if worse_min[$c] lt worse_min[$b]
    let best = code
  end
  let code = code + 1
end

* tuning range: least over the best code and its neighbours
set b = "$&best"
let range_db = range_worse[$b]
let code = best - 1
repeat 3
  set c = "$&code"
  if code ge 0
    if code le 31
      if range_worse[$c] lt range_db
        let range_db = range_worse[$c]
      end
    end
  end
  let code = code + 1
end
let range_uncal_db = range_worse[16]
let trim_code = best
print trim_code range_db range_uncal_db

* supply current at minimum gain and the best code
let vb = tap_low + best * tap_step
alter vvb5 dc = $&vb
alter vvctrl dc = $&vfull
op
let idd_min_gain_ma = -i(vdd) * 1000
print idd_min_gain_ma

* maximum gain at the best code: gain, bandwidth and phase
alter vvctrl dc = 0
ac dec 40 1e7 2e10
let gain_p = db(v(outp) / v(in))
let gain_n = db(v(outn) / v(in))
meas ac gp find gain_p at=1e9
meas ac gn find gain_n at=1e9
meas ac peak_p max gain_p
meas ac peak_n max gain_n
let drop_p = gain_p - peak_p
let drop_n = gain_n - peak_n
meas ac bw_p when drop_p=-3 fall=last
meas ac bw_n when drop_n=-3 fall=last
let gain_max_db = (gp + gn - abs(gp - gn)) / 2
let bw_ghz = (bw_p + bw_n - abs(bw_p - bw_n)) / 2e9
print gain_max_db bw_ghz
ac lin 1 1e9 1e9
let phase_raw = 180 / pi * (cph(v(outp)) - cph(v(outn))) - 180
let phase_signed_deg = phase_raw - 360 * floor((phase_raw + 180) / 360)
let phase_error_deg = abs(phase_signed_deg)
print phase_signed_deg phase_error_deg
.endc
.end
