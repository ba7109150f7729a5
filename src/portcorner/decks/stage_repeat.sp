* portcorner stage deck: ${cell} with ramp inputs and lumped loads, slews fed back until they repeat
* the NLDM view of one ring stage: what a perfect table lookup with these pin capacitances gives
* supply ${vdd} V; temperature ${temperature} C; loads ${c_rise} F (rising output), ${c_fall} F (falling output)
.lib "${model_lib}" ${section}
.temp ${temperature}
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-16
${subckt}

Vdd vdd 0 dc ${vdd}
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
let ramp_f = ${ramp0}
let ramp_r = ${ramp0}
let k = 0
while k < ${iterations}
  let tf = ${t0} + ramp_f
  let tr = ${t0} + ramp_r
  alter @vinf[pwl] = [ 0 ${vdd} ${t0} ${vdd} $$&tf 0 ]
  alter @vinr[pwl] = [ 0 0 ${t0} 0 $$&tr ${vdd} ]
  tran ${step} ${stop}
${measures}
  echo PCRES k$$&k $$&pc_dr $$&pc_df $$&pc_sr $$&pc_sf
  let ramp_f = pc_sf * ${ramp_per_slew_fall}
  let ramp_r = pc_sr * ${ramp_per_slew_rise}
  let k = k + 1
  destroy all
end
quit
.endc
.end
