* portcorner flip-flop deck: ${cell} ${what}
* netlist: ${netlist_kind}; model section ${section}
* points: ${n_points}; supplies: ${supplies} V; temperatures: ${temperatures} C
.lib "${model_lib}" ${section}
.include "${netlist}"
.temp ${temperature}
.option method=gear reltol=${reltol} abstol=1e-15 vntol=1e-7 chgtol=1e-18

Vpwr vpwr 0 dc ${vdd0}
Vgnd vgnd 0 dc 0
${sources}
Xdut ${ports} ${cell}
Cload ${out_node} 0 1f
${initial_conditions}

.control
set num_threads=1
set noaskquit
${body}
quit
.endc
.end
