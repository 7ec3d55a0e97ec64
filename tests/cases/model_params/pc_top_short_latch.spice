* pc_top wiring whose latch instance lacks a net
.subckt pc_top vdd vss en vref t0 t1 t2 t3 t4 t5 t6 clk
xlatch vdd vss en run cn cp q qb clk ena pc_latch
.ends pc_top
