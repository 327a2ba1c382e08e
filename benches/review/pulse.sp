Clerva review probe, clock pulse width on a DICE flip-flop
.lib "${model_file}" ${section}
.include "${cell_file}"
.temp ${temp}

Vdd vdd 0 ${vdd}
Vclk clk 0 pwl(${clock_points})
Vd d 0 ${data}
Xff d clk q vdd 0 ${cell}
Cq q 0 ${load}
.ic ${initial}

.control
set wr_singlescale

* The last step can fail with "Timestep too small" from rounding of the stop
* time, so every run pauses just after its last measurement instead.
stop when time > ${pause}
tran ${step} ${run_stop}

* measure the state
${measures}

* write the figures
${echoes}
.endc

.end
