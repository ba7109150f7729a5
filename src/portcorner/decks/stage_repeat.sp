* portcorner stage deck: ${cell} with the stimulus's edges and lumped loads, slews fed back until they repeat
* the NLDM view of one ring stage: what a perfect table lookup with these pin capacitances gives
* supply ${vdd} V; temperature ${temperature} C; loads ${c_rise} F (rising output), ${c_fall} F (falling output)
.lib "${model_lib}" ${section}
.temp ${temperature}
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-16
${subckt}

Vdd vdd 0 dc ${vdd}
* inputs: ${stimulus}
* the rising output's stage: its input falls
Vinf inf 0 pwl(0 ${vdd} ${t0} ${vdd} ${t1} 0)
Xr ${ports_r} ${cell}
Cr outr 0 ${c_rise}
* the falling output's stage: its input rises
Vinr inr 0 pwl(0 0 ${t0} 0 ${t1} ${vdd})
Xf ${ports_f} ${cell}
Cf outf 0 ${c_fall}

.control
set num_threads=1
set noaskquit
let slew_f = ${slew0}
let slew_r = ${slew0}
let k = 0
while k < ${iterations}
${edge_times}
  alter @vinf[pwl] = [ ${pwl_fall} ]
  alter @vinr[pwl] = [ ${pwl_rise} ]
  tran ${step} ${stop}
${measures}
  echo PCRES k$$&k $$&pc_dr $$&pc_df $$&pc_sr $$&pc_sf
  let slew_f = pc_sf
  let slew_r = pc_sr
  let k = k + 1
  destroy all
end
quit
.endc
.end
