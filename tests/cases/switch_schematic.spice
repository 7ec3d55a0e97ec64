* test netlist: a transmission gate and its drive, hand-written form
.subckt pc_rev vdd vss q src sp
xinvp qb   q  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xinvn qb   q  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs1n  src  q  sp  vss sg13_lv_nmos w=1u l=0.5u ng=1
xs1p  src  qb sp  vdd sg13_lv_pmos w=1u l=0.5u ng=1
xwq   qb   vss cparasitic c=3f
.ends pc_rev
