* a device line with an unreadable parameter
.subckt pairnet da db g s vss
X0 da g s vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=four l=0.13u
.ends pairnet
