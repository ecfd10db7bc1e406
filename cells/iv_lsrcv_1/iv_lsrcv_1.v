// iv_lsrcv_1 model

`timescale 1ns/1ps
`celldefine
module iv_lsrcv_1 (X, A);
  output X;
  input A;

  buf (X, A);

  specify
    (A => X) = (0.1448, 0.2133);
  endspecify
endmodule
`endcelldefine
