# Both bitcell variants from one drawing

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set outdir [file join $root build tests variants]
file mkdir $outdir
foreach file {rules.tcl bitcell.tcl} {
    source [file join $root layout $file]
}

# Draw one cell in batch Magic and return the exit code and the printed box
proc build {cell args} {
    global root magicrc outdir
    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $magicrc \
                    [file join $root layout build.tcl] $cell $outdir {*}$args \
                    </dev/null 2>@1} output]} {
        set status 1
    }
    set box {}
    regexp {bbox ([-0-9. ]+)} $output -> box
    return [list $status [string trim $box]]
}

# Read the device lines of a subcircuit without their instance names
proc devices {file} {
    set lines {}
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[string match X* $line]} {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

test outline-equal "both variants have the same drawn box" -body {
    lassign [build bitcell_sl] sl_status sl_box
    lassign [build bitcell_plain] plain_status plain_box
    list $sl_status $plain_status [expr {$sl_box ne ""}] [expr {$sl_box eq $plain_box}]
} -result {0 0 1 1}

test outline-sizes "a size change reaches both variants alike" -body {
    lassign [build bitcell_sl {w_mn6 900}] sl_status sl_box
    lassign [build bitcell_plain {w_mn6 900}] plain_status plain_box
    lassign [build bitcell_sl] base_status base_box
    list $sl_status $plain_status [expr {$sl_box eq $plain_box}] [expr {$sl_box ne $base_box}]
} -result {0 0 1 1}

# Read the SIZE line of a LEF as a list of two numbers in nanometres
proc lef_size {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "no SIZE line in $file"
    }
    return [list [expr {round($width * 1000)}] [expr {round($height * 1000)}]]
}

# Compare the drawn boxes of two GDS files and of their common shapes
proc boxes {a b} {
    global root
    exec $::env(PYTHON_EXE) [file join $root tests common_box.py] $a $b 2>@1
}

foreach read {500 800} {
    test lef-pitch-$read "each row cell's LEF is its pitch with $read nm read devices" -body {
        set params [list w_mn5 $read w_mn6 $read]
        set g [bitcell::geometry $params]
        set sizes {}
        foreach cell {bitcell_sl bitcell_plain edge_dummy} {
            lassign [build $cell $params] status
            lappend sizes $status [lef_size [file join $outdir $cell.lef]]
        }
        set pitch [list [dict get $g height] [dict get $g width]]
        set dummy [list [expr {2 * [dict get $g height]}] [dict get $g width]]
        expr {$sizes eq [list 0 $pitch 0 $pitch 0 $dummy]}
    } -result 1
}

test lef-dummy-height "the edge dummy is as tall as the bitcell at both read widths" -body {
    foreach read {500 800} {
        set params [list w_mn5 $read w_mn6 $read]
        build bitcell_sl $params
        build edge_dummy $params
        lappend heights [lindex [lef_size [file join $outdir bitcell_sl.lef]] 1] \
            [lindex [lef_size [file join $outdir edge_dummy.lef]] 1]
    }
    set heights
} -result {4780 4780 5080 5080}

test lef-no-size "a LEF without a SIZE line is refused" -body {
    set file [file join $outdir garbled.lef]
    set channel [open $file w]
    puts $channel "MACRO garbled\nEND garbled"
    close $channel
    lef_size $file
} -returnCodes error -match glob -result "no SIZE line*"

test site-pitch "the site LEF is one pitch" -body {
    set file [file join $outdir sites.lef]
    exec tclsh [file join $root layout sites.tcl] $file
    set g [bitcell::geometry {}]
    expr {[lef_size $file] eq [list [dict get $g height] [dict get $g width]]}
} -result 1

test site-usage "the site LEF writer needs its file" -body {
    exec tclsh [file join $root layout sites.tcl]
} -returnCodes error -match glob -result "*usage FILE*"

test box-common "the twins' boxes are equal and every edge is set by shapes common to both" -body {
    build bitcell_sl
    file copy -force [file join $outdir bitcell_sl.gds] [file join $outdir twin_sl.gds]
    build bitcell_plain
    set lines [split [boxes [file join $outdir twin_sl.gds] [file join $outdir bitcell_plain.gds]] \n]
    set a [lrange [lindex $lines 0] 2 end]
    list [expr {[lrange [lindex $lines 1] 2 end] eq $a}] [expr {[lrange [lindex $lines 2] 2 end] eq $a}]
} -result {1 1}

test box-common-differs "a wider read device in one twin shows as a common box smaller than its box" -body {
    build bitcell_plain {w_mn6 900}
    set lines [split [boxes [file join $outdir twin_sl.gds] [file join $outdir bitcell_plain.gds]] \n]
    expr {[lrange [lindex $lines 1] 2 end] ne [lrange [lindex $lines 2] 2 end]}
} -result 1

test box-missing "a missing GDS file fails the box comparison" -body {
    boxes [file join $outdir nokit.gds] [file join $outdir twin_sl.gds]
} -returnCodes error -match glob -result "*nokit.gds*"

test block-bitline-edge "rows that share a bitline edge without a tap row between them are clean in Magic's rules" -body {
    # Draw the 4x3 block with no tap row, so rows 1 and 2 meet on their bitline edge
    set script [file join $outdir bitline_edge.tcl]
    set channel [open $script w]
    puts $channel [string map [list @ROOT@ $root] {
        foreach file {rules.tcl magic.tcl bitcell.tcl array.tcl} {
            source [file join @ROOT@ layout $file]
        }
        foreach file [glob [file join @ROOT@ layout cells *.tcl]] {
            source $file
        }
        drc off
        cellname rename (UNNAMED) bitline_edge
        load bitline_edge
        array::block sl 4 3 {} 4
        select top cell
        drc on
        drc check
        drc catchup
        puts "bitline_edge: [drc list count total] errors"
        quit -noprompt
    }]
    close $channel
    set output [exec magic -dnull -noconsole -rcfile $magicrc $script </dev/null 2>@1]
    if {![regexp {bitline_edge: (\d+) errors} $output -> count]} {
        error "Magic printed no error count"
    }
    set count
} -result 0

test build-unknown-cell "Magic fails on a cell that no procedure draws" -body {
    lindex [build nokit_cell] 0
} -result 1

test build-garbled-params "Magic fails on sizes that are not a dict" -body {
    lindex [build bitcell_sl {w_mn6}] 0
} -result 1

test netlists-twin "the twins differ only in the source of MN5" -body {
    set sl [devices [file join $root netlist bitcell_sl.spice]]
    set plain [devices [file join $root netlist bitcell_plain.spice]]
    set differ {}
    foreach a $sl b $plain {
        if {$a ne $b} {
            lappend differ [lindex $a 0] [lindex $a 3] [lindex $b 3]
        }
    }
    list [llength $sl] $differ
} -result {8 {XMN5 SL VSS}}

cleanupTests
