# Read one Liberty file so that OpenSTA's own reader judges it.
# File: first script argument, else env PORTCORNER_LIBERTY.
# Usage: sta -no_init -exit read_liberty.tcl   (with PORTCORNER_LIBERTY set)
# Any OpenSTA "Warning"/"Error" line on stdout means the file is not clean.
if {[llength $argv] > 0} {
  set liberty_file [lindex $argv 0]
} elseif {[info exists ::env(PORTCORNER_LIBERTY)]} {
  set liberty_file $::env(PORTCORNER_LIBERTY)
} else {
  puts "Error: no Liberty file (argument or PORTCORNER_LIBERTY)"
  exit 2
}
if {[catch {read_liberty $liberty_file} msg]} {
  puts "Error: $msg"
  exit 1
}
puts "PCSTA read_liberty ok $liberty_file"
