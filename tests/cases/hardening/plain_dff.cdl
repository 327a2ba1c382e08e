* plain_dff: master-slave flip-flop, Q = D at the rising CLK edge
.SUBCKT plain_dff D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B

* clock
MP0 CLK_B CLK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN0 CLK_B CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 CLK_BB CLK_B VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN1 CLK_BB CLK_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* invert D
MP2 D_B D VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN2 D_B D VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1

* master
MN3 M CLK_B D_B VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP3 M CLK_BB D_B VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP4 MB M VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN4 MB M VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP5 M_PU MB VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP6 M CLK_B M_PU VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN5 M CLK_BB M_PD VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN6 M_PD MB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1

* transfer
MN7 S CLK_BB MB VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP7 S CLK_B MB VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1

* slave
MP8 SB S VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN8 SB S VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP9 S_PU SB VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP10 S CLK_BB S_PU VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN9 S CLK_B S_PD VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN10 S_PD SB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1

* drive Q
MP11 Q_B S VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN11 Q_B S VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP12 Q Q_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN12 Q Q_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1

.ENDS
