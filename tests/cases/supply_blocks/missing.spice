* test netlist: xcmpd on a subcircuit that is not there
.subckt pc_vi vdd vss en ibias
mn1 ibias en vss vss sg13_lv_nmos w=1u l=1u
.ends pc_vi
.subckt pc_cmp vdd vss en inp icmp out
mp1 out inp vdd vdd sg13_lv_pmos w=1u l=1u
.ends pc_cmp
.subckt pc_cap top bot vdd vss t0
mp1 top t0 bot vdd sg13_lv_pmos w=1u l=1u
.ends pc_cap

.subckt pc_top vdd vss en t0 clk
xvi   vdd vss en ibias pc_vi
xcapa sp outn vdd vss t0 pc_cap
* the dummy comparator, powered down
xcmp  vdd vss en outp ibias clk pc_cmp
xcmpd vdd vss vss outn ibias cnd pc_cmq
xcapb sn outp vdd vss
+ t0 pc_cap
xwout outp vss cparasitic c=10f
.ends pc_top
