// nand3_sym_1
// Old delays
`timescale 1ns/10ps
`celldefine
module nand3_sym_1 (Y, A, B, C);
  output Y;
  input A, B, C;

  nand (Y, A, B, C);

  specify
    (A => Y) = (9.999, 9.999);
  endspecify
endmodule
`endcelldefine
