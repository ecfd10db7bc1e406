module bus (clk, d, q);
 input clk;
 input d;
 output q;

 wire line;
 wire launch;

 nokit_dff_1 launch_0 (.CLK(clk),
    .D(d),
    .Q(launch));
 iv_buf_24 driver_full (.A(launch),
    .X(line));
 nokit_buf_4 \clkbuf_0_clk[1]  (.A(clk));
 nokit_dff_1 capture_0 (.CLK(clk),
    .D(line),
    .Q(q));
endmodule
