// nand3_sym_1
// Specify delays written by make verilog (python -m char.verilog) from clerva_typ_1p20V_25C at input transition 0.0966 ns and output load 0.0234 pF
`timescale 1ns/10ps
`celldefine
module nand3_sym_1 (Y, A, B, C);
  output Y;
  input A, B, C;

  nand (Y, A, B, C);

  specify
    (A => Y) = (0.197, 0.193);
    (B => Y) = (0.203, 0.200);
    (C => Y) = (0.209, 0.202);
  endspecify
endmodule
`endcelldefine
