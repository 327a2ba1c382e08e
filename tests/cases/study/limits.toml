# Study table case: corners and the binding rows

kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.20
temp = 25

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125

[[spec]]
name = "risefall_prediction_nand2_case"
cell = "nand2_case"
figure = "risefall_nand2_case.prediction_error_pct"
max = 15
unit = "%"
about = "predicted against simulated rise/fall ratio, at 10 fF and a 0.1 ns input slew"

[[spec]]
name = "risefall_prediction_nor2_case"
cell = "nor2_case"
figure = "risefall_nor2_case.prediction_error_pct"
max = 15
unit = "%"
about = "predicted against simulated rise/fall ratio, at 10 fF and a 0.1 ns input slew"
