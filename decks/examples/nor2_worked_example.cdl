* Two-input NOR of the worked example (0.6 um, 5 V, generic models)
.SUBCKT nor2_worked_example A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1 net1 A VDD VDD example_pmos w=28.56u l=0.6u
MP2 Y B net1 VDD example_pmos w=28.56u l=0.6u
MN1 Y A VSS VSS example_nmos w=6.9u l=0.6u
MN2 Y B VSS VSS example_nmos w=6.9u l=0.6u
.ENDS

* widths rounded as in the notes
.SUBCKT nor2_worked_example_rounded A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1 net1 A VDD VDD example_pmos w=29u l=0.6u
MP2 Y B net1 VDD example_pmos w=29u l=0.6u
MN1 Y A VSS VSS example_nmos w=7u l=0.6u
MN2 Y B VSS VSS example_nmos w=7u l=0.6u
.ENDS
