set period 10
create_clock -name clk -period $period [get_ports clk]
set_input_delay -clock clk 1 [get_ports {d rst_n}]
set_output_delay -clock clk 2 [get_ports q]
