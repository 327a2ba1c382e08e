# Study table case: two gates with rows of their own names
include = "tests/cases/study/limits.toml"
name = "study_case"

[[bench]]
name = "risefall_nand2_case"
cell = "nand2_case"
command = "python3 -m benches.risefall"

[[bench]]
name = "vth_nand2_case"
cell = "nand2_case"
command = "python3 -m benches.vth"

[[spec]]
name = "case_risefall_tplh_a_ps_nand2_case"
figure = "risefall_nand2_case.tplh_a_ps"
stretch = true
unit = "ps"

[[spec]]
name = "case_risefall_tphl_a_ps_nand2_case"
figure = "risefall_nand2_case.tphl_a_ps"
stretch = true
unit = "ps"

[[spec]]
name = "case_risefall_tplh_b_ps_nand2_case"
figure = "risefall_nand2_case.tplh_b_ps"
stretch = true
unit = "ps"

[[spec]]
name = "case_risefall_tphl_b_ps_nand2_case"
figure = "risefall_nand2_case.tphl_b_ps"
stretch = true
unit = "ps"

[[spec]]
name = "case_risefall_tplh_all_ps_nand2_case"
figure = "risefall_nand2_case.tplh_all_ps"
stretch = true
unit = "ps"

[[spec]]
name = "case_risefall_tphl_all_ps_nand2_case"
figure = "risefall_nand2_case.tphl_all_ps"
stretch = true
unit = "ps"

[[spec]]
name = "case_vth_v1_a_v_nand2_case"
figure = "vth_nand2_case.v1_a_v"
stretch = true
unit = "V"

[[spec]]
name = "case_vth_v1_b_v_nand2_case"
figure = "vth_nand2_case.v1_b_v"
stretch = true
unit = "V"

[[spec]]
name = "case_vth_vn_v_nand2_case"
figure = "vth_nand2_case.vn_v"
stretch = true
unit = "V"

[[bench]]
name = "risefall_nor2_case"
cell = "nor2_case"
command = "python3 -m benches.risefall"

[[bench]]
name = "vth_nor2_case"
cell = "nor2_case"
command = "python3 -m benches.vth"

[[spec]]
name = "case_risefall_tplh_d0_ps_nor2_case"
figure = "risefall_nor2_case.tplh_d0_ps"
stretch = true
unit = "ps"

[[spec]]
name = "case_risefall_tphl_d0_ps_nor2_case"
figure = "risefall_nor2_case.tphl_d0_ps"
stretch = true
unit = "ps"

[[spec]]
name = "case_risefall_tplh_d_1__ps_nor2_case"
figure = "risefall_nor2_case.tplh_d_1__ps"
stretch = true
unit = "ps"

[[spec]]
name = "case_risefall_tphl_d_1__ps_nor2_case"
figure = "risefall_nor2_case.tphl_d_1__ps"
stretch = true
unit = "ps"

[[spec]]
name = "case_risefall_tplh_all_ps_nor2_case"
figure = "risefall_nor2_case.tplh_all_ps"
stretch = true
unit = "ps"

[[spec]]
name = "case_risefall_tphl_all_ps_nor2_case"
figure = "risefall_nor2_case.tphl_all_ps"
stretch = true
unit = "ps"

[[spec]]
name = "case_vth_v1_d0_v_nor2_case"
figure = "vth_nor2_case.v1_d0_v"
stretch = true
unit = "V"

[[spec]]
name = "case_vth_v1_d_1__v_nor2_case"
figure = "vth_nor2_case.v1_d_1__v"
stretch = true
unit = "V"

[[spec]]
name = "case_vth_vn_v_nor2_case"
figure = "vth_nor2_case.vn_v"
stretch = true
unit = "V"

[[spec]]
name = "sizing_policy_nand2_case"
cell = "nand2_case"
figure = "sizing_nand2_case.policy_error_pct"
max = 5
unit = "%"
