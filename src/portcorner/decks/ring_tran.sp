* portcorner ring deck: ${ring} (${purpose})
* ${description}
* runs: ${n_runs}; supplies: ${supplies} V; temperatures: ${temperatures} C
.lib "${model_lib}" ${section}
.temp ${temperature}
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-16

* cells (extracted, edits as stated)
${subckts}

Vdd vdd 0 dc ${vdd0}
Vgnd vgnd 0 dc 0
* the enable: low until ${t_on} s, up to VDD by ${t_up} s (it follows VDD through `alter`)
Vunit enable_unit 0 pwl(0 0 ${t_on} 0 ${t_up} 1)
Ben en 0 V = v(vdd)*v(enable_unit)
${gating}

${instances}
${kick}

.control
set num_threads=1
set noaskquit
${body}
quit
.endc
.end
