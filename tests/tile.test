# Tile procedures

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {rules.tcl magic.tcl bitcell.tcl array.tcl fet.tcl tile.tcl} {
    source [file join $root layout $file]
}

# Record the labels that the drawing procedures make, in place of Magic
namespace eval magic {
    variable labels {}
}
proc magic::box {command args} {}
proc magic::label {text args} {
    variable labels
    lappend magic::labels [list $text 0]
}
proc port {command args} {
    if {$command eq "make"} {
        lset magic::labels end 1 1
    }
}
proc labelled {script} {
    set magic::labels {}
    uplevel 1 $script
    return $magic::labels
}

# Rows of a block

test rows-sixteen "sixteen rows put one tap row after row 7 and the upper dummies above row 15" -body {
    set plan [array::rows 16 1180 8]
    list [llength [dict get $plan rows]] [dict get $plan taps] [dict get $plan top] \
        [lindex [dict get $plan rows] 0] [lindex [dict get $plan rows] 7] [lindex [dict get $plan rows] 8]
} -result {16 11800 22420 {2360 1} {10620 0} {12980 1}}

test rows-flipped "the lower row of every pair is drawn upside down" -body {
    lmap place [dict get [array::rows 4 1180 2] rows] {lindex $place 1}
} -result {1 0 1 0}

test rows-eight-tap "eight rows hold no tap row between the edge dummies" -body {
    dict get [array::rows 8 1180 8] taps
} -result {}

test rows-odd "an odd row count is refused" -body {
    array::rows 15 1180 8
} -returnCodes error -match glob -result "*no whole number of row pairs*"

test rows-tap-odd "a tap row every odd number of rows is refused" -body {
    array::rows 16 1180 7
} -returnCodes error -match glob -result "*splits a row pair*"

test row-frame "a flipped row maps its lower edge to the upper edge of its place" -body {
    list [draw::apply [array::row_frame {2360 1} 1180] 0 0] [draw::apply [array::row_frame {3540 0} 1180] 0 0]
} -result {{0 3540} {0 3540}}

# Label names

test naming-rename "a caller's names replace a cell's labels, and an empty name leaves the label out" -body {
    labelled {
        draw::naming {OR OR_3 VDD {}} {} {
            draw::label OR metal2 0 0 1
            draw::label VDD metal2 0 0 1
            draw::label RBL metal2 0 0 1
        }
    }
} -result {{OR_3 1} {RBL 1}}

test naming-inner "an inner net is labelled without becoming a port" -body {
    labelled {
        draw::naming {RBL RBL_3} {RBL_3} {
            draw::label RBL metal2 0 0 1
        }
    }
} -result {{RBL_3 0}}

test naming-scope "names apply only inside their script" -body {
    labelled {
        draw::naming {OR OR_3} {} {}
        draw::label OR metal2 0 0 1
    }
} -result {{OR 1}}

test naming-error "an error inside the script leaves the outer names in place" -body {
    catch {draw::naming {OR OR_3} {} {error failed}}
    labelled {draw::label OR metal2 0 0 1}
} -result {{OR 1}}

test compose-order "a composed frame applies the inner frame first" -body {
    draw::apply [draw::compose [draw::move 100 0] [draw::flip_y 50]] 10 0
} -result {110 50}

# Placement refusals

test placement-variant "a variant other than sl and plain is refused" -body {
    tile::placement twin 16 16
} -returnCodes error -match glob -result "*unknown variant twin*"

test placement-columns "a tile needs at least one data column" -body {
    tile::placement sl 16 0
} -returnCodes error -match glob -result "*no number of data columns*"

test placement-key "an unknown placement key is refused" -body {
    tile::placement sl 16 16 {replicas 4}
} -returnCodes error -match glob -result "*replicas*"

test replica-load-size "the replica's load is a pfet of 12.0 um2 within 1%, with a gate length of at least 3.0 um" -body {
    set sizes [tile::replica_load [tile::defaults]]
    set area [expr {[dict get $sizes w] * [dict get $sizes l] * 1e-6}]
    puts "tile.test: replica load [dict get $sizes w] by [dict get $sizes l] nm, [format %.4f $area] um2"
    list [dict get $sizes type] [expr {abs($area / 12.0 - 1) <= 0.01}] [expr {[dict get $sizes l] >= 3000}]
} -result {p 1 1}

test cell-names "a bitcell's probed nets carry the flattened schematic names" -body {
    set names [tile::cell_names 14 3]
    list [dict get $names Q] [dict get $names QB] [dict get $names RN] [dict get $names RBL]
} -result {xb14_3_q xb14_3_qb xb14_3_rn {}}

test replica-names "a replica cell labels only its read node, with its flattened schematic name" -body {
    set t {columns 4 first_replica 16}
    set names [tile::replica_names $t 14 [expr {[dict get $t first_replica] + 3}]]
    list [dict get $names RN] [lsort -unique [lmap net {RBL RWL SL VDD VSS Q QB} {dict get $names $net}]]
} -result {xr14_3_rn {{}}}

test load-names "a load cell's read node is counted from the first load column" -body {
    set t {columns 4 first_replica 16}
    list [dict get [tile::replica_names $t 0 4] RN] [dict get [tile::replica_names $t 15 15] RN]
} -result {xl0_0_rn xl15_11_rn}

test replica-names-data "a data column has no replica names" -body {
    tile::replica_names {columns 4 first_replica 16} 0 3
} -returnCodes error -result {tile::replica_names: column 3 is a data column}

test inner-nets "the inner nets of a split-SL tile are its RBLs, word lines, SLs and DONE_N" -body {
    set nets [tile::inner_nets {variant sl rows 4 columns 2}]
    lsort $nets
} -result {DONE_N RBL_0 RBL_1 RBL_REP RWL_0 RWL_1 RWL_2 RWL_3 SL_0 SL_1}

test inner-nets-plain "the plain twin has no SL" -body {
    lsearch -all -inline [tile::inner_nets {variant plain rows 4 columns 2}] SL_*
} -result {}

# Labels of the built tiles

# Read the label texts of a built tile
proc tile_labels {cell} {
    global root
    set file [file join $root build gds $cell.gds]
    if {![file exists $file]} {
        error "tile.test: $file is missing, so run make gds first"
    }
    puts "tile.test: reading the labels of $cell"
    return [split [string trim [exec $::env(PYTHON_EXE) [file join $root tests tile_labels.py] $file 2>@1]] \n]
}

# Names that a tile must label, ports and probed nets
proc expected_labels {variant rows columns} {
    set names {PRE_N DONE VDD VSS RBL_REP DONE_N xdet_det_y}
    for {set c 0} {$c < $columns} {incr c} {
        lappend names WBL_$c WBLB_$c OR_$c NOR_$c AND_$c NAND_$c RBL_$c xs${c}_high_y xs${c}_low_y
    }
    for {set r 0} {$r < $rows} {incr r} {
        lappend names WWL_$r RWL_IN_$r RWL_$r
        if {$variant eq "sl" && $r % 2 == 0} {
            lappend names SL_SEL_[expr {$r / 2}] SL_[expr {$r / 2}]
        }
        for {set c 0} {$c < $columns} {incr c} {
            lappend names xb${r}_${c}_q xb${r}_${c}_qb xb${r}_${c}_rn
        }
        for {set k 0} {$k < [dict get [tile::loads $rows $columns] load_columns]} {incr k} {
            lappend names xl${r}_${k}_rn
        }
        for {set k 0} {$k < [dict get [tile::defaults] replica_columns]} {incr k} {
            lappend names xr${r}_${k}_rn
        }
    }
    return $names
}

foreach {variant rows columns} {sl 16 16 plain 16 16 sl 8 8 plain 8 8 sl 16 4} {
    set cell array_${variant}_${rows}x$columns
    test labels-$cell "$cell labels every port and probed net, and no other" -body {
        set found [tile_labels $cell]
        set expected [expected_labels $variant $rows $columns]
        list [llength $found] [llength $expected] \
            [lmap name $expected {expr {$name in $found ? [continue] : $name}}] \
            [lmap name $found {expr {$name in $expected ? [continue] : $name}}]
    } -result [list [llength [expected_labels $variant $rows $columns]] \
        [llength [expected_labels $variant $rows $columns]] {} {}]
}

test loads-rule "a shorter tile carries dummy rows, and a narrower one of full height load columns" -body {
    list [tile::loads 8 8] [tile::loads 16 4] [tile::loads 16 16] [tile::loads 8 16]
} -result {{dummy_rows 8 load_columns 0} {dummy_rows 0 load_columns 12} {dummy_rows 0 load_columns 0} {dummy_rows 8 load_columns 0}}

test labels-missing "a missing layout fails" -body {
    tile_labels array_nokit_16x16
} -returnCodes error -match glob -result "*is missing*"

cleanupTests
