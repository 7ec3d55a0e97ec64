* test netlist: the tail device is missing
.subckt pc_ota vdd vss inp out bias
X0 out inp tail vss sg13_lv_nmos w=2u l=0.5u
X2 out bias vdd vdd sg13_lv_pmos w=4u l=1u
.ends pc_ota
