# Study tables of the gate benches
