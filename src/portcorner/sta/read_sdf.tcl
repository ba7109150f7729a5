# Read an SDF back onto its netlist and Liberty; OpenSTA's "Warning"/"Error" lines are
# what the caller judges (an annotation it cannot place is a warning).
# Inputs (env): PORTCORNER_LIBERTY, PORTCORNER_NETLIST, PORTCORNER_TOP, PORTCORNER_SDF.
foreach var {LIBERTY NETLIST TOP SDF} {
  if {![info exists ::env(PORTCORNER_$var)]} {
    puts "Error: PORTCORNER_$var is not set"
    exit 2
  }
}
read_liberty $::env(PORTCORNER_LIBERTY)
read_verilog $::env(PORTCORNER_NETLIST)
link_design $::env(PORTCORNER_TOP)
read_sdf $::env(PORTCORNER_SDF)
report_annotated_delay -report_unannotated
puts "PCSTA read_sdf ok $::env(PORTCORNER_SDF)"
