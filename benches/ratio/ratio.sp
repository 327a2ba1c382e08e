Clerva conductance-ratio bench
.lib "${model_file}" ${section}
.temp ${temp}

* PMOS runs with source and bulk at ground and a negative drain and gate,
* which the model treats the same as a source at VDD.
Vd drain 0 ${drain_voltage}
Vg gate 0 0
Xdevice drain gate 0 0 ${device} w=${width_um}u l=${length_um}u ng=1 m=1

.control
set wr_singlescale
dc Vg 0 ${gate_stop} ${gate_step}
let drain_current = ${polarity} * i(Vd)
wrdata ${data_file} drain_current
.endc

.end
