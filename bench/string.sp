* string: INL of the trim DAC's R-2R ladder over all 32 codes
* The termination sits at the low reference and each leg at the low or the
* high reference by its bit of the code. The references lie near the
* divider taps that hold the trim DAC (code 16 at 0.7 V for vdd 1.2 V).

.param vlo = {0.64 * vdd / 1.2}
.param vhi = {0.76 * vdd / 1.2}

* Bit k of a code, rounded first since the sweep steps are not exact
.func bit(c, k) = {floor(floor(c + 0.5) / 2^k) - 2 * floor(floor(c + 0.5) / 2^(k + 1))}

Xdut term b0 b1 b2 b3 b4 out vss rppd_string

Vss vss 0 0
Vcode code 0 0
Vterm term 0 {vlo}
Bb0 b0 0 v = {vlo} + ({vhi} - {vlo}) * bit(v(code), 0)
Bb1 b1 0 v = {vlo} + ({vhi} - {vlo}) * bit(v(code), 1)
Bb2 b2 0 v = {vlo} + ({vhi} - {vlo}) * bit(v(code), 2)
Bb3 b3 0 v = {vlo} + ({vhi} - {vlo}) * bit(v(code), 3)
Bb4 b4 0 v = {vlo} + ({vhi} - {vlo}) * bit(v(code), 4)

.control
* sweep every code once
dc vcode 0 31 1
let vout = v(out)
let codes = floor(v(code) + 0.5)

* departure from the line through codes 0 and 31, in its LSB
let lsb = (vout[31] - vout[0]) / 31
let line = vout[0] + lsb * codes
let departure = (vout - line) / lsb
let inl_lsb = vecmax(abs(departure))
let inl_signed_max_lsb = vecmax(departure)
let inl_signed_min_lsb = vecmin(departure)
let lsb_mv = lsb * 1000
let out16_v = vout[16]
let zero_v = vout[0]
print inl_lsb
print inl_signed_max_lsb inl_signed_min_lsb lsb_mv out16_v zero_v
.endc
.end
