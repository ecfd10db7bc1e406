// tc_buf model

`timescale 1ns/1ps
`celldefine
module tc_buf (X, A, B);
  output X;
  input A;
  input B;

  and (X, A, B);

  specify
    (A => X) = (0.1000, 0.2000);
  endspecify
endmodule
`endcelldefine
