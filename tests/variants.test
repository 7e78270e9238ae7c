# Both bitcell variants from one drawing

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set outdir [file join $root build tests variants]
file mkdir $outdir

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
    lassign [build bitcell_sl {w_mn6 600}] sl_status sl_box
    lassign [build bitcell_plain {w_mn6 600}] plain_status plain_box
    lassign [build bitcell_sl] base_status base_box
    list $sl_status $plain_status [expr {$sl_box eq $plain_box}] [expr {$sl_box ne $base_box}]
} -result {0 0 1 1}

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
