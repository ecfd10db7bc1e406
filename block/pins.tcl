# Bus pins

# Put the inputs on the left edge and the outputs on the right, the lane ports at the top of the
# right edge, diagonally across the core from their drivers in the lowest rows
set_io_pin_constraint -pin_names {clk rst_n d[*] d_full} -region left:*
set_io_pin_constraint -pin_names {lane[*]} -region right:90-118
set_io_pin_constraint -pin_names {q_full} -region right:40-80
