cell = "nor3_case"
counterpart = "sg13g2_nor3_1"
network = "nor"
inputs = 3
policy = "equal_delay"
kn_over_kp = 0.3333
kept = "pmos"
kept_width_um = 1.12
