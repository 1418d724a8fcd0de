* cmim: ratio of the cap_cmim array's ratioed section, and its coupling capacitor
* One top plate is driven at a time, and the capacitance is read as the
* current into its own bottom plate, held at 0 V with every other net, so
* that only plate-to-plate capacitance counts. The coupling capacitor is
* read the same way, from in to gate.

Xdut gate in a_top a_bot b_top b_bot vss cmim_array

Vss vss 0 0
Va_top a_top 0 0 ac 0
Vb_top b_top 0 0 ac 0
Vin in 0 0 ac 0
Va_bot a_bot 0 0
Vb_bot b_bot 0 0
Vgate gate 0 0

.control
* drawn ratio of section b to section a
set section_ratio = 4

* drive each section alone at 10 MHz, far below every pole
alter @va_top[acmag] = 1
ac lin 1 10meg 10meg
let ca = mag(i(va_bot)) / (2 * pi * mag(frequency))
set ca = $&ca
alter @va_top[acmag] = 0
alter @vb_top[acmag] = 1
ac lin 1 10meg 10meg
let cb = mag(i(vb_bot)) / (2 * pi * mag(frequency))
set cb = $&cb
alter @vb_top[acmag] = 0
alter @vin[acmag] = 1
ac lin 1 10meg 10meg
let cc = mag(i(vgate)) / (2 * pi * mag(frequency))

* section b against its drawn ratio times section a; values carried from
* the earlier plots as variables
let ca = $ca
let cb = $cb
let ratio_signed_pct = (cb / ca / $section_ratio - 1) * 100
let ratio_error_pct = abs(ratio_signed_pct)
let unit_ff = ca * 1e15
let section_ff = cb * 1e15
let coupling_pf = cc * 1e12
print ratio_error_pct
print ratio_signed_pct unit_ff section_ff coupling_pf
.endc
.end
