# Conductance-ratio bench
