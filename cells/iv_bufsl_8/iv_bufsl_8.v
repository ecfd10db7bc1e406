// iv_bufsl_8 model

`timescale 1ns/1ps
`celldefine
module iv_bufsl_8 (X, A, SLEEP);
  output X;
  input A;
  input SLEEP;

  wire awake;

  not (awake, SLEEP);
  and (X, A, awake);

  specify
    if (SLEEP == 1'b0) (A => X) = (0.3970, 0.3267);
    if (A == 1'b1) (SLEEP => X) = (2.7440, 0.5245);
  endspecify
endmodule
`endcelldefine
