[[corner]]
name = "odd_1p20V_25C"
process = "xx"
vdd = 1.20
temp = 25
