# Setup and hold checks of a mapped register netlist against one Liberty file.
# Inputs (env): PORTCORNER_LIBERTY, PORTCORNER_NETLIST, PORTCORNER_TOP,
#   PORTCORNER_INPUT_TRANSITION (ns), PORTCORNER_LOAD (pF), PORTCORNER_CLOCK_PORT,
#   PORTCORNER_PERIOD (ns), PORTCORNER_DATA_PINS (the flops' data pin names, e.g. D:
#   the pins of their non-scan next_state, so that tied scan pins and the reset's
#   recovery/removal checks are not reported).
# Every input but the clock and every output is timed against the clock with zero
# delay; the clock is ideal with the input transition as its slew, so each flop's
# check table is looked up at that clock transition.
# Output: the worst setup (max) and hold (min) check at a flop's data pin, OpenSTA's
# report_checks text (ns, full_clock_expanded, with slews) between
# PCSTA-SETUP-BEGIN/END and PCSTA-HOLD-BEGIN/END lines.
set extra_env {CLOCK_PORT PERIOD DATA_PINS}
source [file join [file dirname [info script]] design.tcl]
set clock_port [get_ports $::env(PORTCORNER_CLOCK_PORT)]
create_clock -name clk -period $::env(PORTCORNER_PERIOD) $clock_port
set_clock_transition $::env(PORTCORNER_INPUT_TRANSITION) [get_clocks clk]
set data_inputs [list]
foreach port [all_inputs] {
  if {[get_full_name $port] ne $::env(PORTCORNER_CLOCK_PORT)} {
    lappend data_inputs $port
  }
}
set_input_delay 0 -clock clk $data_inputs
set_output_delay 0 -clock clk [all_outputs]

set endpoints [list]
foreach pin [all_registers -data_pins] {
  if {[lsearch -exact $::env(PORTCORNER_DATA_PINS) [get_property $pin lib_pin_name]] >= 0} {
    lappend endpoints $pin
  }
}
if {$endpoints eq {}} {
  puts "Error: no flop pin named $::env(PORTCORNER_DATA_PINS) in $::env(PORTCORNER_NETLIST)"
  exit 2
}
set args [list -format full_clock_expanded -fields {slew} -digits 6 -to $endpoints]
puts "PCSTA-SETUP-BEGIN"
report_checks -path_delay max {*}$args
puts "PCSTA-SETUP-END"
puts "PCSTA-HOLD-BEGIN"
report_checks -path_delay min {*}$args
puts "PCSTA-HOLD-END"
