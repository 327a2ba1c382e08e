# Clerva benches
