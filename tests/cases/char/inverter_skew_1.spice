* inverter_skew_1, a skewed inverter whose rise is far slower than its fall
.subckt inverter_skew_1 A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends inverter_skew_1
