// Bus block

// The eight lanes run from launching flip-flops at the left edge of the core to capturing
// flip-flops at the right edge. A lane gets its iv_lsdrv_4 and iv_lsrcv_1 once both cells
// are drawn; until then its long net joins the two flip-flops directly.
module bus (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [7:0] d,
    input  wire       d_full,
    output wire [7:0] q,
    output wire       q_full
);

    wire [7:0] lane;
    wire       full_launch;
    wire       full_line;

    // launching flip-flops
    sg13g2_dfrbpq_1 launch_0 (.CLK(clk), .RESET_B(rst_n), .D(d[0]), .Q(lane[0]));
    sg13g2_dfrbpq_1 launch_1 (.CLK(clk), .RESET_B(rst_n), .D(d[1]), .Q(lane[1]));
    sg13g2_dfrbpq_1 launch_2 (.CLK(clk), .RESET_B(rst_n), .D(d[2]), .Q(lane[2]));
    sg13g2_dfrbpq_1 launch_3 (.CLK(clk), .RESET_B(rst_n), .D(d[3]), .Q(lane[3]));
    sg13g2_dfrbpq_1 launch_4 (.CLK(clk), .RESET_B(rst_n), .D(d[4]), .Q(lane[4]));
    sg13g2_dfrbpq_1 launch_5 (.CLK(clk), .RESET_B(rst_n), .D(d[5]), .Q(lane[5]));
    sg13g2_dfrbpq_1 launch_6 (.CLK(clk), .RESET_B(rst_n), .D(d[6]), .Q(lane[6]));
    sg13g2_dfrbpq_1 launch_7 (.CLK(clk), .RESET_B(rst_n), .D(d[7]), .Q(lane[7]));

    // capturing flip-flops
    sg13g2_dfrbpq_1 capture_0 (.CLK(clk), .RESET_B(rst_n), .D(lane[0]), .Q(q[0]));
    sg13g2_dfrbpq_1 capture_1 (.CLK(clk), .RESET_B(rst_n), .D(lane[1]), .Q(q[1]));
    sg13g2_dfrbpq_1 capture_2 (.CLK(clk), .RESET_B(rst_n), .D(lane[2]), .Q(q[2]));
    sg13g2_dfrbpq_1 capture_3 (.CLK(clk), .RESET_B(rst_n), .D(lane[3]), .Q(q[3]));
    sg13g2_dfrbpq_1 capture_4 (.CLK(clk), .RESET_B(rst_n), .D(lane[4]), .Q(q[4]));
    sg13g2_dfrbpq_1 capture_5 (.CLK(clk), .RESET_B(rst_n), .D(lane[5]), .Q(q[5]));
    sg13g2_dfrbpq_1 capture_6 (.CLK(clk), .RESET_B(rst_n), .D(lane[6]), .Q(q[6]));
    sg13g2_dfrbpq_1 capture_7 (.CLK(clk), .RESET_B(rst_n), .D(lane[7]), .Q(q[7]));

    // full-swing line driven by iv_buf_24
    sg13g2_dfrbpq_1 launch_full (.CLK(clk), .RESET_B(rst_n), .D(d_full), .Q(full_launch));
    iv_buf_24 driver_full (.A(full_launch), .X(full_line));
    sg13g2_dfrbpq_1 capture_full (.CLK(clk), .RESET_B(rst_n), .D(full_line), .Q(q_full));

endmodule
