// iv_lsdrv_4 model

`timescale 1ns/1ps
`celldefine
module iv_lsdrv_4 (X, A);
  output X;
  input A;

  buf (X, A);

  specify
    (A => X) = (0.2826, 0.2504);
  endspecify
endmodule
`endcelldefine
