* test netlist: the same stage as an extractor writes it, devices renamed
.subckt pc_ota vdd vss inp out bias
X0 tail inp out vss sg13_lv_nmos w=1u l=0.5u
X1 out inp tail vss sg13_lv_nmos w=1u l=0.5u
X2 out bias vdd vdd sg13_lv_pmos w=4u l=1u
X3 tail bias2 vss vss sg13_lv_nmos w=1u l=1u
C0 out vss 1f
.ends pc_ota
