# Tile geometry rules

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set outdir [file join $root build tests tile_rules]
file delete -force $outdir
file mkdir $outdir

# Draw the sample tile in batch Magic and keep its GDS under the case's name
proc draw {name params} {
    global root magicrc outdir
    puts "tile_rules.test: drawing $name in Magic"
    exec magic -dnull -noconsole -rcfile $magicrc [file join $root layout build.tcl] \
        tile_sample $outdir $params </dev/null 2>@1
    file rename -force [file join $outdir tile_sample.gds] [file join $outdir $name.gds]
}

# Write a reduced case with tests/tile_case.py
proc case {name args} {
    global root outdir
    puts "tile_rules.test: building case $name"
    exec $::env(PYTHON_EXE) [file join $root tests tile_case.py] [file join $outdir $name.gds] {*}$args
}

# Check one case
# Returns the exit code and the verdict of each rule (pass, fail or error).
proc check {name {file {}}} {
    global root outdir
    if {$file eq ""} {
        set file [file join $outdir $name.gds]
    }
    puts "tile_rules.test: checking $name"
    set status 0
    if {[catch {exec $::env(PYTHON_EXE) [file join $root checks tile_rules.py] $file 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set verdicts {}
    foreach rule {guard_ring tap_rows edge_dummies} {
        if {![regexp -line "^tile_rules: \\S+ $rule (pass|fail|error)" $output -> verdict]} {
            set verdict none
        }
        lappend verdicts $verdict
    }
    return [list $status $verdicts $output]
}

# Tiles drawn by Magic
draw sample {}
draw sample_untapped {tap_every 10}
case sample_gap cut [file join $outdir sample.gds]
case sample_replica_untapped untap [file join $outdir sample.gds] xr7_3_rn xr8_3_rn xr7_2_rn xr7_4_rn

test sample-clean "the sample tile passes every rule and reports its data, load and replica columns" -body {
    lassign [check sample] status verdicts output
    list $status $verdicts [regexp {sample holds 1 data, 15 load and 8 replica columns, each of 10 labelled rows} $output]
} -result {0 {pass pass pass} 1}

test sample-untapped "the sample tile drawn without its tap row fails tap_rows alone" -body {
    lassign [check sample_untapped] status verdicts output
    list $status $verdicts [regexp {24 runs over 8 rows, first column 0 has 10 rows from row 0 to row 9 without a tap row} $output]
} -result {1 {pass fail pass} 1}

test sample-gap "a cut one contact wide in the sample's ring fails guard_ring alone and names the gap" -body {
    lassign [check sample_gap] status verdicts output
    list $status $verdicts [regexp {is no closed ring, with a gap at x [-\d.]+ to [-\d.]+ um} $output]
} -result {1 {fail pass pass} 1}

test sample-replica-untapped "the sample tile without the tap piece of one replica column fails tap_rows in that column alone" -body {
    lassign [check sample_replica_untapped] status verdicts output
    list $status $verdicts [regexp {1 run over 8 rows, first replica column 3 has 10 rows from row 0 to row 9 without a tap row} $output]
} -result {1 {pass fail pass} 1}

# Reduced cases of two data, one load and two replica columns
case clean bblrr D,8,T,8,D
case eight bblrr D,8,T,8,T,2,D
case nine bblrr D,9,T,9,D
case untapped bblrr D,16,D
case lower bblrr 8,T,8,D
case upper bblrr D,8,T,8
case floating bblrr D,8,T,8,D floating
case gap bblrr D,8,T,8,D gap
case dummy_eight bblrr D,8,T,R8,D
case dummy_nine bblrr D,8,T,R9,D
case dummy_bare bblrr D,8,T,R8
case replica_untapped bblrr D,8,T,8,D untapped:4
case load_untapped bblrr D,8,T,8,D untapped:2
case load_upper bblrr D,8,T,8,D bare:2:above
case replica_lower bblrr D,8,T,8,D bare:3:below
case two_misses bblrr D,8,T,8,D untapped:1 untapped:3
case two_misses_swapped bblrr D,8,T,8,D untapped:3 untapped:1
case replica_unlabelled bblrr D,8,T,8,D unlabelled:3:5
case load_unlabelled bblrr D,8,T,8,D unlabelled:2:0
case shifted bblrr D,8,T,8,D shifted:3:5
case no_replica bbl D,8,T,8,D
case two_columns br D,8,T,8,D

test reduced-clean "a reduced tile with a tap row after eight rows passes every rule and reports every column" -body {
    lassign [check clean] status verdicts output
    list $status $verdicts [regexp {clean holds 2 data, 1 load and 2 replica columns, each of 16 labelled rows, from x 0 to 25.4 um} $output]
} -result {0 {pass pass pass} 1}

test tap-eight "runs of eight rows pass" -body {
    lrange [check eight] 0 1
} -result {0 {pass pass pass}}

test tap-nine "tap rows nine rows apart fail tap_rows alone, in every column" -body {
    lassign [check nine] status verdicts output
    list $status $verdicts [regexp {10 runs over 8 rows, first column 0 has 9 rows from row 0 to row 8} $output]
} -result {1 {pass fail pass} 1}

test tap-deleted "a tile without its tap row fails tap_rows alone" -body {
    lassign [check untapped] status verdicts output
    list $status $verdicts [regexp {5 runs over 8 rows, first column 0 has 16 rows from row 0 to row 15 without a tap row} $output]
} -result {1 {pass fail pass} 1}

test tap-replica "a replica column without its tap piece fails tap_rows alone" -body {
    lassign [check replica_untapped] status verdicts output
    list $status $verdicts [regexp {1 run over 8 rows, first replica column 1 has 16 rows from row 0 to row 15 without a tap row, at x 20.32 to 25.4 um} $output]
} -result {1 {pass fail pass} 1}

test tap-load "a load column without its tap piece fails tap_rows alone" -body {
    lassign [check load_untapped] status verdicts output
    list $status $verdicts [regexp {1 run over 8 rows, first load column 0 has 16 rows} $output]
} -result {1 {pass fail pass} 1}

test tap-first "of two columns without their tap piece the left one is named first, whichever is listed first" -body {
    set found {}
    foreach name {two_misses two_misses_swapped} {
        lassign [check $name] status verdicts output
        lappend found $status $verdicts [regexp {2 runs over 8 rows, first column 1 has 16 rows} $output]
    }
    set found
} -result {1 {pass fail pass} 1 1 {pass fail pass} 1}

test dummy-lower "a missing lower edge dummy fails edge_dummies alone" -body {
    lassign [check lower] status verdicts output
    list $status $verdicts [regexp {5 column ends miss their dummy, first column 0 has no dummy with a gate on VSS below row 0} $output]
} -result {1 {pass pass fail} 1}

test dummy-upper "a missing upper edge dummy fails edge_dummies alone" -body {
    lassign [check upper] status verdicts output
    list $status $verdicts [regexp {5 column ends miss their dummy, first column 0 has no dummy with a gate on VSS above row 15} $output]
} -result {1 {pass pass fail} 1}

test dummy-load-upper "a load column without its upper edge dummy fails edge_dummies alone" -body {
    lassign [check load_upper] status verdicts output
    list $status $verdicts [regexp {1 column end misses its dummy, first load column 0 has no dummy with a gate on VSS above row 15, at x 10.16 to 15.24 um} $output]
} -result {1 {pass pass fail} 1}

test dummy-replica-lower "a replica column without its lower edge dummy fails edge_dummies alone" -body {
    lassign [check replica_lower] status verdicts output
    list $status $verdicts [regexp {1 column end misses its dummy, first replica column 0 has no dummy with a gate on VSS below row 0} $output]
} -result {1 {pass pass fail} 1}

test dummy-floating "dummies whose gates are off VSS fail edge_dummies" -body {
    lassign [check floating] status verdicts output
    list $status $verdicts [regexp {10 column ends miss their dummy} $output]
} -result {1 {pass pass fail} 1}

test ring-gap "a ring cut one contact wide fails guard_ring alone" -body {
    lassign [check gap] status verdicts output
    list $status $verdicts [regexp {with a gap at x 12.62 to 12.78 um, y -1.6 to -1 um} $output]
} -result {1 {fail pass pass} 1}

test dummy-rows "eight dummy rows between a tap row and the edge dummy pass" -body {
    lrange [check dummy_eight] 0 1
} -result {0 {pass pass pass}}

test dummy-rows-nine "nine dummy rows after the tap row fail tap_rows alone" -body {
    lassign [check dummy_nine] status verdicts output
    list $status $verdicts [regexp {column 0 has 9 rows from a dummy row to a dummy row without a tap row} $output]
} -result {1 {pass fail pass} 1}

test dummy-rows-bare "dummy rows without the edge dummy's ties beyond them fail edge_dummies alone" -body {
    lassign [check dummy_bare] status verdicts output
    list $status $verdicts [regexp {column 0 has a dummy above row 7 without NWell and substrate ties beyond it} $output]
} -result {1 {pass pass fail} 1}

test case-unknown-option "the case builder refuses an option that it does not know" -body {
    list [catch {case typo bblrr D,8,T,8,D untaped:4} message] [regexp {untaped:4 is no option of a case} $message]
} -result {1 1}

# Columns whose rows or band cannot be found
test rows-replica "a replica column without the label of one row leaves every rule undecided" -body {
    lassign [check replica_unlabelled] status verdicts output
    list $status $verdicts [regexp {cannot decide, replica column 0 has no read-node label in row 5 of the tile} $output]
} -result {1 {error error error} 1}

test rows-load "a load column without the label of its lowest row leaves every rule undecided" -body {
    lassign [check load_unlabelled] status verdicts output
    list $status $verdicts [regexp {cannot decide, load column 0 has no read-node label in row 0 of the tile} $output]
} -result {1 {error error error} 1}

test band-shifted "a column whose labels stand 5 nm off the column pitch leaves every rule undecided" -body {
    lassign [check shifted] status verdicts output
    list $status $verdicts [regexp {cannot decide, the read-node labels do not repeat at one column pitch} $output]
} -result {1 {error error error} 1}

test no-replica "a tile without replica labels leaves every rule undecided" -body {
    lassign [check no_replica] status verdicts output
    list $status $verdicts [regexp {cannot decide, no read-node label xrR_K_rn} $output]
} -result {1 {error error error} 1}

test two-columns "a tile of two labelled columns leaves every rule undecided" -body {
    lassign [check two_columns] status verdicts output
    list $status $verdicts [regexp {cannot decide, the tile holds 2 labelled columns} $output]
} -result {1 {error error error} 1}

# Inputs that cannot be checked
test missing-input "a missing file fails every rule as undecided" -body {
    lassign [check missing [file join $outdir nokit.gds]] status verdicts output
    list $status $verdicts [regexp {nokit.gds does not exist} $output]
} -result {1 {error error error} 1}

test garbled-input "a file that is not GDS fails every rule as undecided" -body {
    set file [file join $outdir garbled.gds]
    set channel [open $file w]
    puts $channel "not a layout"
    close $channel
    lassign [check garbled $file] status verdicts output
    list $status $verdicts [regexp {cannot read .*garbled.gds} $output]
} -result {1 {error error error} 1}

test unlabelled "a layout without bitcell labels fails every rule as undecided" -body {
    exec $::env(PYTHON_EXE) [file join $root tests fill_case.py] [file join $outdir unlabelled.gds] \
        20000 20000 1/0 0 0 1000 1000
    lassign [check unlabelled] status verdicts output
    list $status $verdicts [regexp {no read-node label xbR_C_rn} $output]
} -result {1 {error error error} 1}

test usage "a call without a file fails with the usage" -body {
    set status [catch {exec $::env(PYTHON_EXE) [file join $root checks tile_rules.py] 2>@1} output]
    list $status [regexp {usage TILE.gds} $output]
} -result {1 1}

cleanupTests
