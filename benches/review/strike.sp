Clerva review probe, charge strike on a DICE flip-flop clock node
.lib "${model_file}" ${section}
.include "${cell_file}"
.temp ${temp}

Vdd vdd 0 ${vdd}
Vclk clk 0 pwl(${clock_points})
Vd d 0 pwl(${data_points})
Xff d clk q vdd 0 ${cell}
Cq q 0 ${load}
.ic ${initial}

* inject the strike
* The current runs through Vsense in both senses, so i(Vsense) is positive.
Istrike ${source_from} ${source_to} exp(0 ${peak} ${strike_time} ${rise} ${strike_time} ${fall})
Vsense ${sense_from} ${sense_to} 0

.control
set wr_singlescale

* The last step can fail with "Timestep too small" from rounding of the stop
* time, so every run pauses just after its last measurement instead.
stop when time > ${pause}
tran ${step} ${run_stop}

* measure the state
${measures}
meas tran charge integ i(Vsense) from=${strike_time} to=${stop}
meas tran q_low min v(q) from=${strike_time} to=${stop}
meas tran q_high max v(q) from=${strike_time} to=${stop}
meas tran node_low min v(xff.${node}) from=${strike_time} to=${stop}
meas tran node_high max v(xff.${node}) from=${strike_time} to=${stop}

* write the figures
${echoes}
.endc

.end
