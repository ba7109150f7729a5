# Write the SDF of a mapped netlist timed on one Liberty file, as OpenSTA computes it.
# Inputs (env): PORTCORNER_LIBERTY, PORTCORNER_NETLIST, PORTCORNER_TOP,
#   PORTCORNER_INPUT_TRANSITION (ns), PORTCORNER_LOAD (pF), PORTCORNER_SDF (output path).
foreach var {LIBERTY NETLIST TOP INPUT_TRANSITION LOAD SDF} {
  if {![info exists ::env(PORTCORNER_$var)]} {
    puts "Error: PORTCORNER_$var is not set"
    exit 2
  }
}
set_cmd_units -time ns -capacitance pF
read_liberty $::env(PORTCORNER_LIBERTY)
read_verilog $::env(PORTCORNER_NETLIST)
link_design $::env(PORTCORNER_TOP)
set_input_transition $::env(PORTCORNER_INPUT_TRANSITION) [all_inputs]
set_load $::env(PORTCORNER_LOAD) [all_outputs]
write_sdf -digits 6 -no_timestamp $::env(PORTCORNER_SDF)
puts "PCSTA write_sdf ok $::env(PORTCORNER_SDF)"
