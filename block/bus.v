// Bus block

// The eight lanes start at launching flip-flops at the left edge of the core. Each flip-flop
// drives an iv_lsdrv_4, whose low-swing lane net crosses the core to an output port on the far
// edge. The lanes get their iv_lsrcv_1 and capturing flip-flops once the receiver is drawn, and
// until then no lane ends at a full-swing input.
module bus (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [7:0] d,
    input  wire       d_full,
    output wire [7:0] lane,
    output wire       q_full
);

    wire [7:0] launch;
    wire       full_launch;
    wire       full_line;

    // launching flip-flops
    sg13g2_dfrbpq_1 launch_0 (.CLK(clk), .RESET_B(rst_n), .D(d[0]), .Q(launch[0]));
    sg13g2_dfrbpq_1 launch_1 (.CLK(clk), .RESET_B(rst_n), .D(d[1]), .Q(launch[1]));
    sg13g2_dfrbpq_1 launch_2 (.CLK(clk), .RESET_B(rst_n), .D(d[2]), .Q(launch[2]));
    sg13g2_dfrbpq_1 launch_3 (.CLK(clk), .RESET_B(rst_n), .D(d[3]), .Q(launch[3]));
    sg13g2_dfrbpq_1 launch_4 (.CLK(clk), .RESET_B(rst_n), .D(d[4]), .Q(launch[4]));
    sg13g2_dfrbpq_1 launch_5 (.CLK(clk), .RESET_B(rst_n), .D(d[5]), .Q(launch[5]));
    sg13g2_dfrbpq_1 launch_6 (.CLK(clk), .RESET_B(rst_n), .D(d[6]), .Q(launch[6]));
    sg13g2_dfrbpq_1 launch_7 (.CLK(clk), .RESET_B(rst_n), .D(d[7]), .Q(launch[7]));

    // low-swing drivers
    iv_lsdrv_4 driver_0 (.A(launch[0]), .X(lane[0]));
    iv_lsdrv_4 driver_1 (.A(launch[1]), .X(lane[1]));
    iv_lsdrv_4 driver_2 (.A(launch[2]), .X(lane[2]));
    iv_lsdrv_4 driver_3 (.A(launch[3]), .X(lane[3]));
    iv_lsdrv_4 driver_4 (.A(launch[4]), .X(lane[4]));
    iv_lsdrv_4 driver_5 (.A(launch[5]), .X(lane[5]));
    iv_lsdrv_4 driver_6 (.A(launch[6]), .X(lane[6]));
    iv_lsdrv_4 driver_7 (.A(launch[7]), .X(lane[7]));

    // full-swing line driven by iv_buf_24
    sg13g2_dfrbpq_1 launch_full (.CLK(clk), .RESET_B(rst_n), .D(d_full), .Q(full_launch));
    iv_buf_24 driver_full (.A(full_launch), .X(full_line));
    sg13g2_dfrbpq_1 capture_full (.CLK(clk), .RESET_B(rst_n), .D(full_line), .Q(q_full));

endmodule
