cell = "nand3_case"
counterpart = "sg13g2_nand3_1"
network = "nand"
inputs = 3
policy = "equal_delay"
kn_over_kp = 3.0
kept = "nmos"
kept_width_um = 0.74
