* dice_master_plain_slave: DICE master, plain slave on the Q port, Q = !D at the rising CLK edge
.SUBCKT dice_master_plain_slave D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B

* clock chain 1
MP0 CLK_B1 CLK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN0 CLK_B1 CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 CLK_BB1 CLK_B1 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN1 CLK_BB1 CLK_B1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* clock chain 2
MP2 CLK_B2 CLK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN2 CLK_B2 CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP3 CLK_BB2 CLK_B2 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN3 CLK_BB2 CLK_B2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* buffer D
MP4 D_B D VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN4 D_B D VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP5 D_I D_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN5 D_I D_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1

* write M1
MN6 W1 CLK_B1 D_B VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP6 W1 CLK_BB1 D_B VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN7 M1 CLK_B2 W1 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP7 M1 CLK_BB2 W1 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* write M2
MN8 W2 CLK_B1 D_I VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP8 W2 CLK_BB1 D_I VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN9 M2 CLK_B2 W2 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP9 M2 CLK_BB2 W2 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* write M3
MN10 W3 CLK_B1 D_B VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP10 W3 CLK_BB1 D_B VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN11 M3 CLK_B2 W3 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP11 M3 CLK_BB2 W3 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* write M4
MN12 W4 CLK_B1 D_I VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP12 W4 CLK_BB1 D_I VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN13 M4 CLK_B2 W4 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP13 M4 CLK_BB2 W4 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* master ring
MP14 M1 M4 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN14 M1 M2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP15 M2 M1 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN15 M2 M3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP16 M3 M2 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN16 M3 M4 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP17 M4 M3 VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN17 M4 M1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1

* M1 holds !D, and Q takes M1.
MN18 T1 CLK_BB1 M1 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP18 T1 CLK_B1 M1 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN19 Q CLK_BB2 T1 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP19 Q CLK_B2 T1 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1

* slave
MP20 QB Q VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN20 QB Q VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

* feed QB back while CLK is low
MP21 Q_PU QB VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP22 Q CLK_BB1 Q_PU VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN21 Q CLK_B1 Q_PD VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN22 Q_PD QB VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1

.ENDS
