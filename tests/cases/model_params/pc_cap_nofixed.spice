* pc_cap without its fixed capacitor
.subckt pc_cap top bot vdd vss t0 t1 t2 t3 t4 t5 t6
xwt top vss cparasitic c=40f
.ends pc_cap
