# Write the SDF of a mapped netlist timed on one Liberty file, as OpenSTA computes it.
# Inputs (env): PORTCORNER_LIBERTY, PORTCORNER_NETLIST, PORTCORNER_TOP,
#   PORTCORNER_INPUT_TRANSITION (ns), PORTCORNER_LOAD (pF), PORTCORNER_SDF (output path).
set extra_env {SDF}
source [file join [file dirname [info script]] design.tcl]
write_sdf -digits 6 -no_timestamp $::env(PORTCORNER_SDF)
puts "PCSTA write_sdf ok $::env(PORTCORNER_SDF)"
