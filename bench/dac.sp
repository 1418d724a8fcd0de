* dac: steps, linearity, mid-code level and switch strength of the trim DAC

Xdut code0 code1 code2 code3 code4 vb5 vdd vss trim_dac

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcode code 0 0

* Bit k of a code, rounded first since the sweep steps are not exact
.func bit(c, k) = {floor(floor(c + 0.5) / 2^k) - 2 * floor(floor(c + 0.5) / 2^(k + 1))}
Bcode0 code0 0 v = {vdd} * bit(v(code), 0)
Bcode1 code1 0 v = {vdd} * bit(v(code), 1)
Bcode2 code2 0 v = {vdd} * bit(v(code), 2)
Bcode3 code3 0 v = {vdd} * bit(v(code), 3)
Bcode4 code4 0 v = {vdd} * bit(v(code), 4)

.control
* sweep every code; each point starts from the last, which keeps the
* extracted netlist to a few iterations a code
dc vcode 0 31 1
let index = floor(v(code) + 0.5)
let vout = v(vb5)
foreach net th tl legt leg0 leg1 leg2 leg3 leg4 n0 n1 n2 n3
  let $net = v(xdut.$net)
end

* refuse a sweep without one level per code
let levels = length(vout)
if levels ne 32
  echo Error: sweep left $&levels levels for 32 codes
end

* steps and levels against the mean step
let lsb = (vout[31] - vout[0]) / 31
let steps = vout[1,31] - vout[0,30]
let dnl_lsb = vecmax(abs(steps / lsb - 1))
let inl_lsb = vecmax(abs((vout - vout[0] - index * lsb) / lsb))
let vb5_mid_v = vout[16]

* worst gate against its bar: termination at code 31, then each leg alone
* on th and alone on tl
let n4 = vout
let worst = abs((legt[31] - tl[31]) / (n0[31] - legt[31]))
foreach k 0 1 2 3 4
  let on = 2^$k
  let off = 31 - on
  let leg = leg$k
  let node = n$k
  let high = abs((th[on] - leg[on]) / (leg[on] - node[on]))
  let low = abs((leg[off] - tl[off]) / (node[off] - leg[off]))
  let worst = (worst + high + abs(worst - high)) / 2
  let worst = (worst + low + abs(worst - low)) / 2
end
let switch_ratio_pct = 100 * worst
print dnl_lsb inl_lsb vb5_mid_v switch_ratio_pct
.endc
.end
