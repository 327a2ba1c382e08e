// dice_latch_1
`timescale 1ns/10ps
`celldefine
module dice_latch_1 (Q, D, CLK);
  output Q;
  input D, CLK;
  reg Q;

  // transparent while CLK is high
  always @(CLK or D)
    if (CLK) Q = D;
endmodule
`endcelldefine
