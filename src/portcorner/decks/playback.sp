* portcorner playback deck: ${arc} as its saved model (${subckt}) at one point
* point: vdd=${vdd} V, temp=${temperature} C, transition=${transition_ns} ns, load=${load_pf} pF
.include "${model_file}"
.temp ${temperature}
.option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18

Vpwr vpwr 0 dc ${vdd}
Vin in 0 pwl(${pwl})
Xmodel in out vpwr 0 ${subckt} x_s=${transition_ns} x_c=${load_pf} x_v=${vdd} x_t=${temperature}
Cload out 0 ${load}
${elements}

.control
set num_threads=1
set noaskquit
${before}
tran ${tstep} ${tstop} 0 ${tstep}
${measures}
quit
.endc
.end
