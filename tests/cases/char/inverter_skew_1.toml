# inverter_skew_1 characterisation
function = "!A"
output = "Y"
power = "VDD"
ground = "VSS"

# Largest load of the kit's delay template, in pF
max_capacitance = 0.3
