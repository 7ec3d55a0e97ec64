* pc_top wiring without its latch
.subckt pc_top vdd vss en vref t0 t1 t2 t3 t4 t5 t6 clk
xcmp   vdd vss ena outp vth icmp cp cn pc_cmp
xwoutp outp vss cparasitic c=10f
.ends pc_top
