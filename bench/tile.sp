* tile: gain, bandwidth, phase, supply current and trim range
* Each output carries the specification's 200 fF plus the 70 fF that the
* sizing study allows for the detector input and the wiring, which the
* tile schematic does not hold yet. VB5 comes from the tile's own trim
* DAC, whose five code bits are driven from sources at 0 or vdd (trim0 is
* the LSB, code 16 the middle); its level at each code is read from the
* tile's inner node vb5. vctrl is ratiometric, 0.7 V at 1.2 V.

.param cload = 270f
.param vctrl_full = {0.7 * vdd / 1.2}

X1 in outp outn vctrl trim0 trim1 trim2 trim3 trim4 vdd vss vva_tile

Vdd vdd 0 {vdd}
Vss vss 0 0
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}
Vvctrl vctrl 0 0

.control
set width = 200

* keep the sweep's state in the const plot, since every analysis starts a
* plot of its own
op
let vddv = v(vdd)
set first = $curplot
setplot const
let vddv = {$first}.vddv
let vfull = 0.7 * vddv / 1.2
let index = vector(32)
let max_p = 0 * index
let max_n = 0 * index
let min_p = 0 * index
let min_n = 0 * index
let vb5_code = 0 * index
let code = 0
let bit = 0
let weight = 1

* sweep every code: VB5 at the operating point, then the gains of each
* output at 1 GHz at both ends of vctrl. The code's mask is divided by a
* test that the analysis gave one point, since ngspice pads a short vector
* with its last value instead of failing.
repeat 32
  let const.bit = 0
  let const.weight = 1
  repeat 5
    set k = "$&const.bit"
    let level = const.vddv * (floor(const.code / const.weight) - 2 * floor(const.code / const.weight / 2))
    alter vtrim$k dc = $&level
    let const.bit = const.bit + 1
    let const.weight = 2 * const.weight
  end
  alter vvctrl dc = 0
  op
  let const.vb5_code = const.vb5_code + (const.index eq const.code) * v(x1.vb5)
  ac lin 1 1e9 1e9
  let pick = (const.index eq const.code) / (length(frequency) eq 1)
  let const.max_p = const.max_p + pick * db(v(outp) / v(in))
  let const.max_n = const.max_n + pick * db(v(outn) / v(in))
  alter vvctrl dc = $&const.vfull
  ac lin 1 1e9 1e9
  let pick = (const.index eq const.code) / (length(frequency) eq 1)
  let const.min_p = const.min_p + pick * db(v(outp) / v(in))
  let const.min_n = const.min_n + pick * db(v(outn) / v(in))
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
let best_code = best
print trim_code best_code range_db range_uncal_db

* trim steps against the mean step; a DAC that does not move fails on the
* division
let steps = vb5_code[1,31] - vb5_code[0,30]
let mean_step = (vb5_code[31] - vb5_code[0]) / 31 / (length(vb5_code) eq 32)
let trim_dnl_lsb = vecmax(abs(steps / mean_step - 1))
print trim_dnl_lsb

* set the best code on the bit sources
let bit = 0
let weight = 1
repeat 5
  set k = "$&bit"
  let level = vddv * (floor(best / weight) - 2 * floor(best / weight / 2))
  alter vtrim$k dc = $&level
  let bit = bit + 1
  let weight = 2 * weight
end

* supply current at minimum gain
alter vvctrl dc = $&const.vfull
op
let idd_min_gain_ma = -i(vdd) * 1000
print idd_min_gain_ma

* maximum gain: gain, bandwidth and phase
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
