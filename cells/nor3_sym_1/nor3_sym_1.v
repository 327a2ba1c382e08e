// nor3_sym_1
// Specify delays written by make verilog (python -m char.verilog) from clerva_typ_1p20V_25C at input transition 0.0966 ns and output load 0.0234 pF
`timescale 1ns/10ps
`celldefine
module nor3_sym_1 (Y, A, B, C);
  output Y;
  input A, B, C;

  nor (Y, A, B, C);

  specify
    (A => Y) = (0.260, 0.246);
    (B => Y) = (0.271, 0.256);
    (C => Y) = (0.274, 0.264);
  endspecify
endmodule
`endcelldefine
