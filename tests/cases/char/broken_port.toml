# inverter_skew_1 described with an output it lacks
function = "!A"
output = "Z"
power = "VDD"
ground = "VSS"
max_capacitance = 0.3
