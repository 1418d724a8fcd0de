* quad_core: systematic offset and drain capacitance
* M4 and M6 share the tail node s; both drains are held at the output
* common mode, and the gates at the input common mode.

* Operating point of the sizing study's balun at tt: the tail carries
* twice M4's 998 uA
.param vcm_in = {0.667 * vdd}
.param vcm_out = {0.545 * vdd}
.param itail = 1.995m

Xdut outn outp in vref s vss quad_core

Vss vss 0 0
Vin in 0 {vcm_in}
Vref vref 0 {vcm_in}
Itail s 0 {itail}
Vouta outn 0 {vcm_out} ac 1
Voutb outp 0 {vcm_out} ac 0

.control
* find the input step that equalises the drain currents
op
let delta = i(vouta) - i(voutb)
set delta0 = "$&delta"
let vstep = v(in) + 1m
set vin0 = "$&v(in)"
alter vin dc = $&vstep
op
let delta = i(vouta) - i(voutb)
let offset_signed_uv = -$delta0 / (delta - $delta0) * 1000
let offset_uv = abs(offset_signed_uv)
print offset_signed_uv
print offset_uv
alter vin dc = $vin0

* measure each drain's capacitance at 1 GHz with the other drain grounded
ac lin 1 1g 1g
let cd = abs(imag(i(vouta))) / (2 * pi * 1e9) * 1e15
set cd_a = "$&cd"
alter @vouta[acmag] = 0
alter @voutb[acmag] = 1
ac lin 1 1g 1g
let cd_a_ff = $cd_a
let cd_b_ff = abs(imag(i(voutb))) / (2 * pi * 1e9) * 1e15
let cd_mismatch_pct = abs(cd_a_ff - cd_b_ff) / ((cd_a_ff + cd_b_ff) / 2) * 100
print cd_a_ff
print cd_b_ff
print cd_mismatch_pct
.endc
.end
