// iv_buf_24 model

`timescale 1ns/1ps
`celldefine
module iv_buf_24 (X, A);
  output X;
  input A;

  buf (X, A);

  specify
    (A => X) = (0.3375, 0.3117);
  endspecify
endmodule
`endcelldefine
