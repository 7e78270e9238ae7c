# SL difference along a split-SL tile's strap

source [file join [file dirname [file normalize [info script]]] lib study.tcl]
foreach file {benches/lib/tile_deck.tcl sizing/lib/tile_sl.tcl} {
    source [file join $study_root $file]
}
set script tile_sl
set folder [file join $study_root build sizing tile_sl]
set document [file join $study_root doc budget.md]
set corner [sim::corner ff_cold]

# Read the tile
if {[llength $argv] > 1} {
    error "usage: tclsh sizing/tile_sl.tcl \[NETLIST\]"
}
lassign $argv netlist
if {$netlist eq ""} {
    set netlist [file join $study_root build extracted array_sl_16x16.spice]
}
set netlist [file normalize $netlist]
set provenance [sim::provenance doc/budget.md]
set tile [tile_deck::load $netlist]
set name [dict get $tile name]
set form [dict get $tile form]
set rows [dict get $tile rows]
set row [expr {$rows - 1}]
set pair [expr {$rows / 2 - 1}]
sim::say $script "$name ($form) from $netlist"

# Find the SL probe of every column in the selected pair's upper row
set probes [tile_sl::probes $tile $row]
foreach probe $probes {
    lassign $probe kind index node
    sim::say $script "SL of $kind $index in row $row at $node"
}

# Run the operating point
lassign [tile_sl::deck $tile $corner $probes] deck names
sim::say $script "operating point at [dict get $corner name]"
set values [sim::run $folder tile_sl $deck $names]
tile_sl::check $values $names [expr {1000 * [dict get $corner vdd]}]

# Reduce
set entries {}
foreach probe $probes {
    lassign $probe kind index
    set mv [dict get $values sl_${kind}_$index]
    lappend entries [list $kind $index $mv]
    sim::say $script "SL of $kind $index: [study::fixed $mv 2] mV"
}
set result [tile_sl::difference $entries]
dict with result {}
puts "sl_difference_mv = [study::fixed $difference_mv 2]"

# Table
if {[string first $study_root/ $netlist] == 0} {
    set shown [string range $netlist [string length $study_root/] end]
} else {
    set shown $netlist
}
set ones [llength [lsearch -all -index 0 $entries replica_one]]
set part "Written by `sizing/tile_sl.tcl` on $provenance, at [dict get $corner name], from `$shown` ($form).\n\n"
append part "The operating point selects pair $pair, with SL_SEL_$pair, RWL_IN_[expr {$row - 1}] and RWL_IN_$row high and precharge applied, and every data cell of rows [expr {$row - 1}] and $row stores a one. The SL of a column is the SL terminal of MN5 in row $row.\n\n"
append part [sim::table [list Figure "SL (mV)" "Against [format %g [tile_sl::bound_mv]] mV"] [list \
    [list "Data column 0, the farthest from the replica" [study::fixed $far_mv 2] ""] \
    [list "Replica, mean of its $ones cells storing ones" [study::fixed $replica_mv 2] ""] \
    [list "Difference, sl_difference_mv" [study::fixed $difference_mv 2] [tile_sl::verdict $difference_mv]] \
    [list "Largest difference, at data column $worst_column" [study::fixed $worst_mv 2] [tile_sl::verdict $worst_mv]]]]
sim::write_part $document tile_sl $part
sim::say $script "wrote the part tile_sl of doc/budget.md"
