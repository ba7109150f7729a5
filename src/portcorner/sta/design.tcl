# Shared set-up of the STA scripts: one mapped netlist on one Liberty file with the
# whole-path SDC.  Inputs (env): PORTCORNER_LIBERTY, PORTCORNER_NETLIST, PORTCORNER_TOP,
#   PORTCORNER_INPUT_TRANSITION (ns), PORTCORNER_LOAD (pF), and those in $extra_env.
foreach var [concat {LIBERTY NETLIST TOP INPUT_TRANSITION LOAD} $extra_env] {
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
