# Extract one standard cell from a library GDS with Magic, C-only parasitics.
#
# Run as:  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract_cell.tcl
# Parameters come from the environment (Magic's batch mode takes no script args):
#   PORTCORNER_GDS     library GDS file
#   PORTCORNER_CELL    cell name, e.g. sky130_fd_sc_hd__inv_8
#   PORTCORNER_EXTDIR  folder for the .ext file and the SPICE output
#   PORTCORNER_SPICE   SPICE output file name (inside PORTCORNER_EXTDIR)
# Exit status: 0 ok, 2 missing parameter, 3 cell not in GDS, 4 extraction failed.

foreach var {PORTCORNER_GDS PORTCORNER_CELL PORTCORNER_EXTDIR PORTCORNER_SPICE} {
    if {![info exists ::env($var)]} {
        puts stderr "extract_cell.tcl: environment variable $var is not set"
        exit 2
    }
}
set gds    $::env(PORTCORNER_GDS)
set cell   $::env(PORTCORNER_CELL)
set extdir $::env(PORTCORNER_EXTDIR)
set spice  $::env(PORTCORNER_SPICE)

# Read-only GDS keeps the layout exactly as drawn; DRC is not our business here.
gds readonly true
gds drccheck false
gds read $gds

# "load" of an unknown name silently creates an empty cell: check first.
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts stderr "extract_cell.tcl: cell $cell not found in $gds"
    exit 3
}
load $cell
select top cell

extract path $extdir
extract do local
if {[catch {extract all} err]} {
    puts stderr "extract_cell.tcl: extract failed for $cell: $err"
    exit 4
}

# lvs sets the device/port conventions; then turn coupling caps back on.
# No extresist: C-only parasitics. "scale off" (from the magicrc) keeps
# w/l in microns and ad/as in um^2, matching `.option scale=1.0u` in sky130.lib.spice.
ext2spice lvs
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice extresist off
if {[catch {ext2spice -p $extdir -o [file join $extdir $spice]} err]} {
    puts stderr "extract_cell.tcl: ext2spice failed for $cell: $err"
    exit 4
}
quit -noprompt
