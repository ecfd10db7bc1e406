// Bus block

// Each lane runs from a launching flip-flop and an iv_lsdrv_4 at the left edge of the core,
// across the core on its low-swing net, to an iv_lsrcv_1 and a capturing flip-flop at the
// right edge. The receiver's A is the only load on a lane.
module bus (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [7:0] d,
    input  wire       d_full,
    input  wire       sleep,
    output wire [7:0] q,
    output wire       q_full
);

    wire [7:0] launch;
    wire [7:0] lane;
    wire [7:0] received;
    wire       full_launch;
    wire       full_line;
    wire       full_captured;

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

    // low-swing receivers
    iv_lsrcv_1 receiver_0 (.A(lane[0]), .X(received[0]));
    iv_lsrcv_1 receiver_1 (.A(lane[1]), .X(received[1]));
    iv_lsrcv_1 receiver_2 (.A(lane[2]), .X(received[2]));
    iv_lsrcv_1 receiver_3 (.A(lane[3]), .X(received[3]));
    iv_lsrcv_1 receiver_4 (.A(lane[4]), .X(received[4]));
    iv_lsrcv_1 receiver_5 (.A(lane[5]), .X(received[5]));
    iv_lsrcv_1 receiver_6 (.A(lane[6]), .X(received[6]));
    iv_lsrcv_1 receiver_7 (.A(lane[7]), .X(received[7]));

    // capturing flip-flops
    sg13g2_dfrbpq_1 capture_0 (.CLK(clk), .RESET_B(rst_n), .D(received[0]), .Q(q[0]));
    sg13g2_dfrbpq_1 capture_1 (.CLK(clk), .RESET_B(rst_n), .D(received[1]), .Q(q[1]));
    sg13g2_dfrbpq_1 capture_2 (.CLK(clk), .RESET_B(rst_n), .D(received[2]), .Q(q[2]));
    sg13g2_dfrbpq_1 capture_3 (.CLK(clk), .RESET_B(rst_n), .D(received[3]), .Q(q[3]));
    sg13g2_dfrbpq_1 capture_4 (.CLK(clk), .RESET_B(rst_n), .D(received[4]), .Q(q[4]));
    sg13g2_dfrbpq_1 capture_5 (.CLK(clk), .RESET_B(rst_n), .D(received[5]), .Q(q[5]));
    sg13g2_dfrbpq_1 capture_6 (.CLK(clk), .RESET_B(rst_n), .D(received[6]), .Q(q[6]));
    sg13g2_dfrbpq_1 capture_7 (.CLK(clk), .RESET_B(rst_n), .D(received[7]), .Q(q[7]));

    // full-swing line driven by iv_buf_24
    sg13g2_dfrbpq_1 launch_full (.CLK(clk), .RESET_B(rst_n), .D(d_full), .Q(full_launch));
    iv_buf_24 driver_full (.A(full_launch), .X(full_line));
    sg13g2_dfrbpq_1 capture_full (.CLK(clk), .RESET_B(rst_n), .D(full_line), .Q(full_captured));

    // output parked low by iv_bufsl_8 while sleep is high
    iv_bufsl_8 gate_full (.A(full_captured), .SLEEP(sleep), .X(q_full));

endmodule
