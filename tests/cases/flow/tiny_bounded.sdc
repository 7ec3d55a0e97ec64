create_clock -name clk -period 10 [get_ports clk]
set_output_delay -clock clk 2 [get_ports q]
set_max_delay 2 -ignore_clock_latency -from [get_ports {d rst_n}]
set_false_path -hold -from [get_ports {d rst_n}]
