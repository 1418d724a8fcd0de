* pair_load: systematic offset and output capacitance
* The two loads share vdd; their gates sit at vdd as they do through RD4,
* and both outputs are held at the output common mode.

* Output common mode of the sizing study's balun at tt
.param vcm_out = {0.545 * vdd}

Xdut outp outn gp gn vdd vss pair_load

Vss vss 0 0
Vdd vdd 0 {vdd}
Vgp gp 0 {vdd}
Vgn gn 0 {vdd}
Vouta outp 0 {vcm_out} ac 1
Voutb outn 0 {vcm_out} ac 0

.control
* find the gate step that equalises the load currents
op
let delta = i(vouta) - i(voutb)
set delta0 = "$&delta"
let vstep = v(gp) + 1m
set vg0 = "$&v(gp)"
alter vgp dc = $&vstep
op
let delta = i(vouta) - i(voutb)
let offset_signed_uv = -$delta0 / (delta - $delta0) * 1000
let offset_uv = abs(offset_signed_uv)
print offset_signed_uv
print offset_uv
alter vgp dc = $vg0

* measure each output's capacitance at 1 GHz with the other output grounded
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
