* two devices and their wiring, for the extracted-netlist reader
.subckt pairnet da db g s vss
X0 da g s vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X1 db__t1 g s vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
Rw0 db db__t1 1.5
Cw0 da vss 2f
Cw1 db__t1 vss 2.5f
Cw2 da db 0.5f
.ends pairnet
