# Bus pins

# Put the inputs on the left edge and the outputs on the right, each q port beside the top rows
# that hold the capturing flip-flops of the lanes
set_io_pin_constraint -pin_names {clk rst_n d[*] d_full sleep} -region left:*
set_io_pin_constraint -pin_names {q[*]} -region right:90-118
set_io_pin_constraint -pin_names {q_full} -region right:40-80
