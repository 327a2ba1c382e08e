cell = "case_nand2"
counterpart = "kit_nand2"
network = "nand"
inputs = 2
policy = "equal_delay"
kn_over_kp = 2.0
kept = "nmos"
kept_width_um = 0.74
