* gated_master_dice_slave: clock-gated plain master, DICE slave, Q = D at the rising CLK edge
.SUBCKT gated_master_dice_slave D CLK Q VDD VSS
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

* write M
MN4 M CLK_B1 D VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP4 M CLK_BB1 D VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1

* Two forward inverters in parallel hold MB against two slave nodes at the rising edge.
MP5 MB M VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MN5 MB M VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP6 MB M VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MN6 MB M VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1

* feed MB back while CLK is high
MP7 M_PU MB VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MP8 M CLK_B1 M_PU VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MN7 M CLK_BB1 M_PD VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN8 M_PD MB VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1

* transfer MB to S1
MN9 T1 CLK_BB1 MB VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP9 T1 CLK_B1 MB VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN10 S1 CLK_BB2 T1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP10 S1 CLK_B2 T1 VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1

* transfer M to S2
MN11 T2 CLK_BB1 M VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP11 T2 CLK_B1 M VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN12 S2 CLK_BB2 T2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP12 S2 CLK_B2 T2 VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1

* transfer MB to S3
MN13 T3 CLK_BB1 MB VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP13 T3 CLK_B1 MB VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN14 S3 CLK_BB2 T3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP14 S3 CLK_B2 T3 VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1

* transfer M to S4
MN15 T4 CLK_BB1 M VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP15 T4 CLK_B1 M VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN16 S4 CLK_BB2 T4 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP16 S4 CLK_B2 T4 VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1

* slave ring
MP17 S1 S4 VDD VDD sg13_lv_pmos m=1 w=200.00n l=130.00n ng=1
MN17 S1 S2 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP18 S2 S1 VDD VDD sg13_lv_pmos m=1 w=200.00n l=130.00n ng=1
MN18 S2 S3 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP19 S3 S2 VDD VDD sg13_lv_pmos m=1 w=200.00n l=130.00n ng=1
MN19 S3 S4 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP20 S4 S3 VDD VDD sg13_lv_pmos m=1 w=200.00n l=130.00n ng=1
MN20 S4 S1 VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1

* drive Q
MP21 Q S1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MN21 Q S1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1

.ENDS
