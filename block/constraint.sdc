# Bus timing at 500 MHz

create_clock -name clk -period 2.0 [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

set_input_delay 0.4 -clock clk [get_ports {rst_n d[*] d_full sleep}]
set_output_delay 0.4 -clock clk [get_ports {q[*] q_full}]
set_load 0.01 [get_ports {q[*] q_full}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n d[*] d_full sleep}]

# Give the sleep port three cycles, because waking iv_bufsl_8 recharges its virtual supply
# through the header before X can rise (3.6 ns at slow_1p08V_125C into the q_full port)
set_multicycle_path 3 -setup -from [get_ports sleep]
set_multicycle_path 2 -hold -from [get_ports sleep]
