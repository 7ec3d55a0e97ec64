* test netlist: the same gate as an extractor writes it, halves renamed,
* terminals swapped and the PMOS split in two fingers
.subckt pc_rev vdd vss q src sp
X0 sp q src vss sg13_lv_nmos w=1u l=0.5u
X1 sp qb src vdd sg13_lv_pmos w=0.5u l=0.5u
X2 src qb sp vdd sg13_lv_pmos w=0.5u l=0.5u
X3 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
X4 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
C0 qb vss 3f
.ends pc_rev
