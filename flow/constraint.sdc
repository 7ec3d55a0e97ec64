# ----------------------------------------------------------------------------
# constraint.sdc  clock, port and crossing constraints of pc_search
# ----------------------------------------------------------------------------
current_design pc_search

# ---------------------------------------------------------------- clock
# The search runs on the oscillator's clk. The clock is 75 ns.
set clk_period 75
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ---------------------------------------------------------------- port electrical
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ---------------------------------------------------------------- static outputs
# code drives the trim switches and the rest is read by the tester long after
# done rises, so the outside gets 40% of the period.
set static_outputs [get_ports {code[*] count[*] done too_slow too_fast}]
set_output_delay -clock clk -max [expr {0.4 * $clk_period}] $static_outputs
set_output_delay -clock clk -min 0 $static_outputs

# ---------------------------------------------------------------- asynchronous inputs
# start and win come from the tester and rst_n is an asynchronous reset, none
# with a phase relation to clk. They get no input delay, so the first
# synchroniser stage is not checked against a clk launch that does not exist,
# and the second stage absorbs its metastability. A 20 ns bound keeps their
# wires short, and their hold and removal checks are cut.
set async_inputs [get_ports {start win rst_n}]
set_max_delay 20 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
