cell = "nand3_garbled"
counterpart = "sg13g2_nand3_1
network = nand
inputs = 3
