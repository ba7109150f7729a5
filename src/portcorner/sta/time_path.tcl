# Time a mapped netlist against one Liberty file and report the worst max path.
# Inputs (env): PORTCORNER_LIBERTY, PORTCORNER_NETLIST, PORTCORNER_TOP,
#   PORTCORNER_INPUT_TRANSITION (ns), PORTCORNER_LOAD (pF); optional
#   PORTCORNER_FROM, PORTCORNER_FROM_EDGE (rise|fall) and PORTCORNER_THROUGH
#   (space-separated instance pins) to time one given path and edge.
# Output: OpenSTA's report_checks text (ns, with rise ^ / fall v per pin) between
# PCSTA-REPORT-BEGIN/END lines.
set extra_env {}
source [file join [file dirname [info script]] design.tcl]
# Clock-free design: bound every input-to-output path so that it is checked.
set_max_delay 1000 -from [all_inputs] -to [all_outputs]

set args [list -path_delay max -format full -fields {input_pin slew cap} -digits 6]
if {[info exists ::env(PORTCORNER_FROM)] && $::env(PORTCORNER_FROM) ne ""} {
  set edge_flag "-from"
  if {[info exists ::env(PORTCORNER_FROM_EDGE)] && $::env(PORTCORNER_FROM_EDGE) ne ""} {
    set edge_flag "-$::env(PORTCORNER_FROM_EDGE)_from"
  }
  lappend args $edge_flag [get_ports $::env(PORTCORNER_FROM)]
}
if {[info exists ::env(PORTCORNER_THROUGH)]} {
  foreach pin $::env(PORTCORNER_THROUGH) {
    lappend args -through [get_pins $pin]
  }
}
puts "PCSTA-REPORT-BEGIN"
report_checks {*}$args
puts "PCSTA-REPORT-END"
