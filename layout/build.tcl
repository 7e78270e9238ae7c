# Batch build of one cell with Magic

# Run as: magic -dnull -noconsole -rcfile <kit magicrc> layout/build.tcl CELL OUTDIR [PARAMS]
set here [file dirname [file normalize [info script]]]
foreach file {rules.tcl magic.tcl bitcell.tcl array.tcl fet.tcl tile.tcl} {
    source [file join $here $file]
}
foreach file [glob [file join $here cells *.tcl]] {
    source $file
}

set args [lrange $argv [expr {[lsearch $argv [info script]] + 1}] end]
if {[llength $args] < 2} {
    puts stderr "build.tcl: usage CELL OUTDIR ?PARAMS?"
    quit -noprompt
}
lassign $args cell outdir params
if {[info commands ::$cell] eq ""} {
    puts stderr "build.tcl: no procedure draws cell $cell"
    exit 1
}
file mkdir $outdir

# Draw the cell in a fresh edit cell
drc off
random seed 1
cellname rename (UNNAMED) $cell
load $cell
if {[catch {$cell $params} message]} {
    puts stderr "build.tcl: drawing $cell failed: $message $::errorInfo"
    exit 1
}
select top cell
set bbox [box values]

# Report Magic's own DRC count as a quick look, the kit deck signs off
drc on
drc check
drc catchup
set count [drc list count total]
puts "build.tcl: $cell Magic DRC errors $count"
foreach {why boxes} [drc listall why] {
    puts "build.tcl:   $why ([llength $boxes]) [lrange $boxes 0 5]"
}

# Write the layout, the LEF of a row cell with its outline fixed to the pitch,
# and the LEF of a block, whose metal is all obstruction but its pins
gds write [file join $outdir $cell.gds]
puts "build.tcl: wrote [file join $outdir $cell.gds] bbox $bbox"
if {![catch {property FIXED_BBOX} outline] && $outline ne ""} {
    lef write [file join $outdir $cell.lef]
    puts "build.tcl: wrote [file join $outdir $cell.lef] outline $outline"
} elseif {![catch {property LEFclass} class] && $class eq "BLOCK"} {
    lef write [file join $outdir $cell.lef] -hide
    puts "build.tcl: wrote [file join $outdir $cell.lef] as a block"
}
exit 0
