# Site LEF of the row cells

# Run as: tclsh layout/sites.tcl FILE
# The site is one bitcell pitch along the bitlines by one column across them
set here [file dirname [file normalize [info script]]]
foreach file {rules.tcl bitcell.tcl} {
    source [file join $here $file]
}
if {[llength $argv] != 1} {
    puts stderr "sites.tcl: usage FILE"
    exit 1
}
set geometry [bitcell::geometry {}]
set channel [open [lindex $argv 0] w]
puts $channel "# Written by layout/sites.tcl from bitcell::geometry"
puts $channel "VERSION 5.7 ;"
puts $channel "SITE [bitcell::site]"
puts $channel "  CLASS CORE ;"
puts $channel "  SYMMETRY X Y ;"
puts $channel [format "  SIZE %.3f BY %.3f ;" \
    [expr {[dict get $geometry height] / 1000.0}] [expr {[dict get $geometry width] / 1000.0}]]
puts $channel "END [bitcell::site]"
puts $channel "END LIBRARY"
close $channel
puts "sites.tcl: wrote [lindex $argv 0]"
