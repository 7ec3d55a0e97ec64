* test netlist: a two-device stage, hand-written form
.subckt pc_ota vdd vss inp out bias
* input device
xmin  out  inp  tail vss sg13_lv_nmos w=2u l=0.5u ng=2
+ as=0
xmload out bias vdd vdd sg13_lv_pmos w=4u l=1u
xmtail tail bias2 vss vss sg13_lv_nmos w=1u l=1u
.ends pc_ota
