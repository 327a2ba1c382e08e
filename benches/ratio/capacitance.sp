Clerva device capacitance bench
.lib "${model_file}" ${section}
.temp ${temp}

* source rail, 0 V for NMOS and VDD for PMOS
Vrail rail 0 ${rail}

* drain swing with gate, source and bulk off
Vdrain drain 0 pwl(0 ${start} ${delay} ${start} ${ramp_end} ${end})
Xdrain drain rail rail rail ${device} w=${width_um}u l=${length_um}u ng=1 m=1

* gate swing from off to on with drain, source and bulk at the rail
Vgate gate 0 pwl(0 ${start} ${delay} ${start} ${ramp_end} ${end})
Xgate rail gate rail rail ${device} w=${width_um}u l=${length_um}u ng=1 m=1

.control
tran ${step} ${stop} 0 ${step}
meas tran drain_charge integ i(Vdrain) from=0 to=${stop}
meas tran gate_charge integ i(Vgate) from=0 to=${stop}
echo "drain_charge $$&drain_charge" > ${charge_file}
echo "gate_charge $$&gate_charge" >> ${charge_file}
.endc

.end
