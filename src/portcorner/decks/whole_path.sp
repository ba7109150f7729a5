* portcorner whole-path deck: ${top}, ${start} (${start_edges}) -> ${end}
* cell netlist: ${netlist}
* model section ${section}; temperature ${temperature} C; supply ${vdd} V
* side inputs: ${side_inputs}
.lib "${model_lib}" ${section}
.include "${netlist}"
.temp ${temperature}
.option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18

Vvdd vdd 0 dc ${vdd}
Vin ${start_node} 0 pwl(${pwl})
${side_sources}
${instances}
Cload ${end_node} 0 ${load}

.control
set num_threads=1
set noaskquit
tran ${tstep} ${tstop} 0 ${tstep}
${measures}
echo PCRES d_rise $$&d_rise
echo PCRES d_fall $$&d_fall
echo PCRES v_mid $$&v_mid
echo PCRES v_end $$&v_end
quit
.endc
.end
