// nand3_sym_1
`timescale 1ns/10ps
`celldefine
module nand3_sym_1 (Y, A, B, C);
  output Y;
  input A, B, C;

  nand (Y, A, B, C);
endmodule
`endcelldefine
