# Bus pins

# Put the inputs on the left edge and the outputs on the right
set_io_pin_constraint -pin_names {clk rst_n d[*] d_full} -region left:*
set_io_pin_constraint -pin_names {q[*] q_full} -region right:*
