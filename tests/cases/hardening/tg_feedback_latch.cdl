* tg_feedback_latch: latch with transmission-gate feedback, Q = !D while CLK is high
.SUBCKT tg_feedback_latch D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B

* invert CLK
MP0 CLK_B CLK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN0 CLK_B CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* write N
MN1 N CLK D VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP1 N CLK_B D VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* loop
MP2 NB N VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN2 NB N VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP3 F NB VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN3 F NB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN4 N CLK_B F VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP4 N CLK F VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1

* drive Q
MP5 Q F VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN5 Q F VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1

.ENDS
