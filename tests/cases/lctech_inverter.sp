* lctech_inverter: the kit's sg13g2_inv_1 with lclayout's nmos and pmos models
.SUBCKT lctech_inverter A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS nmos w=740.00n l=130.00n
MP0 Y A VDD VDD pmos w=1.12u l=130.00n
.ENDS
