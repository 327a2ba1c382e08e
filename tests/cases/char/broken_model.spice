* broken_model, an inverter whose NMOS names a model the kit lacks
.subckt broken_model A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos_absent w=1.0u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends broken_model
