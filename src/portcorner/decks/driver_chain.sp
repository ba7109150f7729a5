* portcorner driver deck: the input waveform every table is measured under
* ${description}
* points: ${n_points}; supplies: ${supplies} V; temperatures: ${temperatures} C
.lib "${model_lib}" ${section}
.include "${netlist}"
.temp ${temperature}
.option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18

Vpwr vpwr 0 dc ${vdd0}
Vgnd vgnd 0 dc 0
* a linear ramp starts the chain; the stages before the observed node forget it
Vin n1 0 pwl(0 0 1 0)
${instances}

.control
set num_threads=1
set noaskquit
${body}
quit
.endc
.end
