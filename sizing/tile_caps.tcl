# Read line loads of the tiles

source [file join [file dirname [file normalize [info script]]] lib study.tcl]
foreach file {benches/lib/tile_deck.tcl sizing/lib/tile_caps.tcl} {
    source [file join $study_root $file]
}
set script tile_caps
set folder [file join $study_root build sizing tile_caps]
set document [file join $study_root doc tile_loads.md]
set corner [sim::corner tt]

# Name a file from the project's root
proc shown {file} {
    if {[string first $::study_root/ $file] == 0} {
        return [string range $file [string length $::study_root/] end]
    }
    return $file
}

# Read the tiles
set netlists $argv
if {[llength $netlists] == 0} {
    foreach name {array_sl_16x16 array_plain_16x16 array_sl_8x8 array_plain_8x8 array_sl_16x4} {
        lappend netlists [file join $study_root build extracted $name.spice]
    }
}
set provenance [sim::provenance doc/tile_loads.md]
set tiles {}
set known {}
foreach netlist $netlists {
    set netlist [file normalize $netlist]
    sim::say $script "reading [shown $netlist]"
    set tile [tile_deck::load $netlist]
    set name [dict get $tile name]
    if {[dict exists $tiles $name]} {
        error "tile_caps: $name is given twice"
    }
    set nets [lmap pair [tile_caps::nets $tile] {lindex $pair 1}]
    set wiring [tile_caps::wiring $tile]
    lassign [tile_caps::kinds $tile $nets $known] known counts
    dict set tiles $name [dict create tile $tile wiring $wiring counts $counts]
    sim::say $script "$name: [llength [dict get $tile devices]] devices, [llength $nets] read lines"
}

# Compare only with tiles that were read
dict for {name entry} $tiles {
    set comparison [tile_caps::comparison [dict get $entry tile]]
    if {[llength $comparison] && ![dict exists $tiles [lindex $comparison 0]]} {
        error "tile_caps: $name needs [lindex $comparison 0] to compare with, and it was not given"
    }
}

# Run the device kinds
sim::say $script "[dict size $known] device kinds on the read lines, AC run at [dict get $corner name]"
lassign [tile_caps::deck $known $corner] deck names
set capacitances [sim::run $folder devices $deck $names]
dict for {kind key} $known {
    lassign $kind model parameters terminals levels
    set others [join [lmap {terminal level} $levels {string cat $terminal " " $level}] {, }]
    sim::say $script "kind $key: $model [join $parameters] on its [join $terminals { and }]\
        ([expr {$others eq "" ? "no other terminal" : $others}]), [study::fixed [dict get $capacitances c_$key] 3] fF"
}

# Totals of every read line
set summary {}
dict for {name entry} $tiles {
    set totals [tile_caps::totals [dict get $entry tile] [dict get $entry wiring] \
        [dict get $entry counts] $capacitances]
    dict set tiles $name totals $totals
    set lines {}
    foreach pair [tile_caps::nets [dict get $entry tile]] {
        lassign $pair kind net
        set figures [dict get $totals $net]
        dict lappend lines $kind [dict get $figures total]
        sim::say $script "$name $net: wiring [study::fixed [dict get $figures wiring] 2] fF,\
            devices [study::fixed [dict get $figures devices] 2] fF, total [study::fixed [dict get $figures total] 2] fF"
    }
    set row [list "`$name`"]
    foreach kind {rbl rbl_rep rwl} {
        set values [dict get $lines $kind]
        set least [study::fixed [tcl::mathfunc::min {*}$values] 1]
        set greatest [study::fixed [tcl::mathfunc::max {*}$values] 1]
        lappend row [expr {$least eq $greatest ? $least : "$least to $greatest"}]
    }
    lappend summary $row
}

# Compare each smaller tile with its 16x16 tile
set comparisons {}
dict for {name entry} $tiles {
    lassign [tile_caps::comparison [dict get $entry tile]] reference kinds
    if {$reference eq ""} {
        continue
    }
    foreach kind $kinds {
        lassign [tile_caps::compare [dict get $entry tile] [dict get $entry totals] \
            [dict get $tiles $reference tile] [dict get $tiles $reference totals] $kind] net value mean pct
        set verdict [tile_caps::verdict $pct]
        puts "${name}_${kind}_difference_pct = [study::fixed $pct 2]"
        set label [expr {$kind eq "rbl_rep" ? "`rbl_rep`" : "worst of `${kind}_*`, `$net`"}]
        set against [expr {$kind eq "rbl_rep" ? "`rbl_rep`" : "mean of `${kind}_*`"}]
        lappend comparisons [list "`$name`" $label [study::fixed $value 1] "[study::fixed $mean 1], $against of `$reference`" \
            [format %+.2f $pct] $verdict]
    }
}

# Tables
set part "Written by `sizing/tile_caps.tcl` on $provenance, at [dict get $corner name], from\
    [join [lmap netlist $netlists {string cat "`" [shown [file normalize $netlist]] "`"}] {, }].\n\n"
append part [sim::table {Tile "Data RBL (fF)" "`rbl_rep` (fF)" "RWL (fF)"} $summary]
if {[llength $comparisons]} {
    append part "\n\n" [sim::table [list Tile Line "Load (fF)" "16x16 tile (fF)" "Difference (%)" \
        "Against [format %g [tile_caps::bound_pct]]%"] $comparisons]
}
sim::write_part $document tile_caps $part
sim::say $script "wrote the part tile_caps of doc/tile_loads.md"
