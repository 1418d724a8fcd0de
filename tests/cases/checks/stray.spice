* a line that is no device, resistor or capacitor
.subckt pairnet da db g s vss
X0 da g s vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u
L1 da db 1n
.ends pairnet
