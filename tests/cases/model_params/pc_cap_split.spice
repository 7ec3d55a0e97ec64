* pc_cap with the fixed capacitor written over two lines
.subckt pc_cap top bot vdd vss t0 t1 t2 t3 t4 t5 t6
xc0 top bot cap_cmim
+ w=40u l=41.5u
xwt top vss cparasitic c=40f
.ends pc_cap
