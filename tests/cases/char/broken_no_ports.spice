* broken_no_ports, a cell whose .subckt line names no port
.subckt broken_no_ports
XN Y A VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends broken_no_ports
