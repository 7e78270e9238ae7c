# Bench levels against the controller

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {sizing/lib/sim.tcl benches/lib/reduce.tcl benches/lib/tile_deck.tcl sizing/lib/tile_sl.tcl
        benches/lib/compute.tcl rtl/lib/trace.tcl benches/lib/levels.tcl} {
    source [file join $root $file]
}
set cases [file join $root tests cases levels]
set scratch [file join $root build tests levels]
file delete -force $scratch
file mkdir $scratch

# The split-SL 16x16 tile and the bench's sources of both operations at 1.2 V
set vdd 1.2
set settings [compute::defaults]
set tile [tile_deck::load [file join $root netlist array_sl_16x16.spice]]
set rows [dict get $tile rows]
foreach name {compute cross} {
    set operation($name) [compute::operation $name $rows [dict get $tile columns]]
    set sources($name) [compute::sources $tile [compute::defaults] $operation($name) $vdd]
}
sim::say compute_levels "[dict get $tile name] ([dict get $tile form]), $rows rows,\
    sources of compute (rows 14 and 15) and cross (rows 13 and 14) at $vdd V"

# Middle of each phase of each bench, in ns, those of compute without a name
foreach name {compute cross} {
    set schedule [compute::schedule [compute::defaults]]
    foreach phase {idle sl_low evaluate} next {sl_low evaluate end} {
        set middle($name,$phase) [expr {([dict get $schedule $phase] + [dict get $schedule $next]) / 2.0}]
    }
}
foreach phase {idle sl_low evaluate} {
    set middle($phase) $middle(compute,$phase)
}

# Sources of an operation with one line replaced, or removed when the new line is empty
proc sources_with {name source line} {
    set lines $::sources($name)
    set index [lsearch -glob $lines "$source *"]
    if {$index < 0} {
        error "compute_levels.test: the $name sources hold no $source"
    }
    if {$line eq ""} {
        return [lreplace $lines $index $index]
    }
    lreplace $lines $index $index $line
}

# Controller trace of an operation, one Icarus run each, kept for the later cases
proc controller {name} {
    if {![info exists ::records($name)]} {
        set folder [file join $::scratch $name]
        sim::say compute_levels "running the controller in Icarus for $name in $folder"
        set started [clock milliseconds]
        set ::records($name) [levels::run $folder $::operation($name)]
        sim::say compute_levels "$name: [llength $::records($name)] cycles traced in\
            [expr {[clock milliseconds] - $started}] ms"
    }
    return $::records($name)
}

# Compare the bench's sources with a trace and report the count
proc differences {sources records label {name compute}} {
    set lines [levels::compare $sources $::rows $::vdd [compute::defaults] $records]
    sim::say compute_levels "$label: [llength $lines] differences"
    foreach line $lines {
        sim::say compute_levels "  $line"
    }
    return $lines
}

# Stimulus
test stimulus-start "start is high over one rising edge only, the third" -setup {
    set channel [open [file join $scratch stimulus.stim] w]
    puts -nonewline $channel [levels::stimulus $operation(compute)]
    close $channel
} -body {
    set stimulus [trace::read_stimulus [file join $scratch stimulus.stim] $levels::inputs]
    set times [lmap event [dict get $stimulus events] {
        if {[lindex $event 1] ne "start"} continue
        lindex $event 0
    }]
    lassign $times rise fall
    set edges {}
    for {set edge 1} {$edge <= [dict get $stimulus cycles]} {incr edge} {
        if {$edge * 1000 > $rise && $edge * 1000 < $fall} {
            lappend edges $edge
        }
    }
    list $edges [levels::taken]
} -result {3 3}

test stimulus-done "DONE rises between the evaluate edge and the next one" -body {
    set done [lindex [lsearch -inline -index 1 [dict get \
        [trace::read_stimulus [file join $scratch stimulus.stim] $levels::inputs] events] done] 0]
    expr {$done > ([levels::taken] + 1) * 1000 && $done < ([levels::taken] + 2) * 1000}
} -result 1

test stimulus-rows "the stimulus sets the operation's rows" -body {
    lmap event [dict get [trace::read_stimulus [file join $scratch stimulus.stim] $levels::inputs] events] {
        if {[lindex $event 1] ni {a b}} continue
        lrange $event 1 2
    }
} -result {{a 14} {b 15}}

# The bench's levels read from its sources
test applied-phases "the sources read back as compute::levels in the middle of each phase" -body {
    set result {}
    foreach name {compute cross} {
        foreach phase {idle sl_low evaluate} {
            lappend result [expr {[levels::applied $sources($name) $rows $vdd $middle($name,$phase)]
                eq [compute::levels sl $rows [dict get $operation($name) a] [dict get $operation($name) b] $phase]}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

test applied-interpolated "a pwl is interpolated between its points and held past its last" -body {
    set lines [sources_with compute vpre_n "vpre_n pre_n 0 pwl(0 0 1n 0 1.1n 1.2)"]
    list [dict get [levels::applied $lines $rows $vdd 1.099] PRE_N] [dict get [levels::applied $lines $rows $vdd 9] PRE_N]
} -result {1 1}

test applied-ramp "a level sampled in the middle of a ramp is refused" -body {
    levels::applied $sources(compute) $rows $vdd 0.21
} -returnCodes error -match glob -result "*source vsl_sel_7 is 0.600 V at 0.21 ns, neither near 0 nor near VDD 1.2 V"

test applied-mid-level "a source held at half VDD is refused" -body {
    levels::applied [sources_with compute vpre_n "vpre_n pre_n 0 pwl(0 0.6)"] $rows $vdd $middle(idle)
} -returnCodes error -match glob -result "*source vpre_n is 0.600 V at 0.1 ns, neither near 0 nor near VDD*"

test applied-garbled-number "a pwl with a garbled time is refused" -body {
    levels::applied [sources_with compute vrwl_in_3 "vrwl_in_3 rwl_in_3 0 pwl(0 1.2 1.0000n 1.2 1.02x0n 0.0)"] \
        $rows $vdd $middle(idle)
} -returnCodes error -match glob -result "*source vrwl_in_3: 1.02x0n is not a number"

test applied-garbled-paren "a pwl without its closing parenthesis is refused" -body {
    levels::applied [sources_with compute vsl_sel_7 "vsl_sel_7 sl_sel_7 0 pwl(0 0.0 1.0000n 0.0 1.0200n 1.2"] \
        $rows $vdd $middle(idle)
} -returnCodes error -match glob -result "*source vsl_sel_7: * is not one pwl(...)"

test applied-garbled-odd "a pwl with a time and no value is refused" -body {
    levels::applied [sources_with compute vpre_n "vpre_n pre_n 0 pwl(0 0.0 2.0000n)"] $rows $vdd $middle(idle)
} -returnCodes error -match glob -result "*source vpre_n: the pwl holds 3 numbers, not pairs of time and value"

test applied-backwards "a pwl whose time goes back is refused" -body {
    levels::applied [sources_with compute vpre_n "vpre_n pre_n 0 pwl(0 0.0 2.0000n 0.0 1.0000n 1.2)"] $rows $vdd $middle(idle)
} -returnCodes error -match glob -result "*source vpre_n: pwl time * s does not follow * s"

test applied-dc "a controller source given as dc is refused" -body {
    levels::applied [sources_with compute vpre_n "vpre_n pre_n 0 dc 0"] $rows $vdd $middle(idle)
} -returnCodes error -match glob -result "*source vpre_n: {dc 0} is not one pwl(...)"

test applied-node "a source on another node is refused" -body {
    levels::applied [sources_with compute vsl_sel_6 "vsl_sel_6 sl_sel_7 0 pwl(0 0.0)"] $rows $vdd $middle(idle)
} -returnCodes error -match glob -result "*source vsl_sel_6 is not \"vsl_sel_6 sl_sel_6 0 pwl(...)\"*"

test applied-missing "a missing source is refused" -body {
    levels::applied [sources_with compute vsl_sel_7 ""] $rows $vdd $middle(idle)
} -returnCodes error -match glob -result "*no source vsl_sel_7 among the bench's lines"

test applied-twice "a source given twice is refused" -body {
    levels::applied [linsert $sources(compute) end "vrwl_in_2 rwl_in_2 0 pwl(0 1.2)"] $rows $vdd $middle(idle)
} -returnCodes error -match glob -result "*source vrwl_in_2 is given twice"

test applied-past "a source past the tile's rows is refused" -body {
    levels::applied [linsert $sources(compute) end "vrwl_in_16 rwl_in_16 0 pwl(0 0)"] $rows $vdd $middle(idle)
} -returnCodes error -match glob -result "*source vrwl_in_16 is past the 16 rows of the tile"

# The controller in Icarus, one run for each operation
test run-compute "the compute operation runs through the controller" -body {
    llength [controller compute]
} -result 10

test phases-compute "idle, SL low and evaluate cycles of the compute trace" -body {
    levels::phases [controller compute] [levels::taken]
} -result {idle 2 sl_low 3 evaluate {4 5 6}}

test compare-compute "the compute bench applies the controller's levels in every phase" -body {
    differences $sources(compute) [controller compute] compute
} -result {}

test run-cross "the cross operation runs through the controller" -body {
    llength [controller cross]
} -result 10

test phases-cross "idle, SL low and evaluate cycles of the cross trace" -body {
    levels::phases [controller cross] [levels::taken]
} -result {idle 2 sl_low 3 evaluate {4 5 6}}

test compare-cross "the cross bench applies the controller's levels in every phase" -body {
    differences $sources(cross) [controller cross] cross cross
} -result {}

# Cases that must report or fail
test flipped-fixture "the flipped fixture is the compute trace with one bit changed" -body {
    dict get [trace::compare [file join $scratch compute icarus.trace] [file join $cases compute_rwl_flipped.trace]] lines
} -result {{cycle 5 differs: RWL_IN 1100000000000000 in icarus.trace and 1000000000000000 in compute_rwl_flipped.trace}}

test flipped-bit "an RWL_IN bit flipped in one evaluate cycle is one difference" -body {
    differences $sources(compute) [trace::read_trace [file join $cases compute_rwl_flipped.trace]] "flipped trace"
} -result {{evaluate RWL_IN bit 14: bench 1, controller 0 in cycle 5}}

test wrong-pair "sources for rows 12 and 13 differ from the controller's rows 14 and 15 both ways" -body {
    set wrong $operation(compute)
    dict set wrong a 12
    dict set wrong b 13
    differences [compute::sources $tile $settings $wrong $vdd] [controller compute] "wrong pair"
} -result {{sl_low SL_SEL bit 6: bench 1, controller 0 in cycle 3} {sl_low SL_SEL bit 7: bench 0, controller 1 in cycle 3} {evaluate SL_SEL bit 6: bench 1, controller 0 in cycles 4, 5, 6} {evaluate SL_SEL bit 7: bench 0, controller 1 in cycles 4, 5, 6} {evaluate RWL_IN bit 12: bench 1, controller 0 in cycles 4, 5, 6} {evaluate RWL_IN bit 13: bench 1, controller 0 in cycles 4, 5, 6} {evaluate RWL_IN bit 14: bench 0, controller 1 in cycles 4, 5, 6} {evaluate RWL_IN bit 15: bench 0, controller 1 in cycles 4, 5, 6}}

test no-restore "a trace without a restore is refused" -body {
    levels::compare $sources(compute) $rows $vdd $settings [trace::read_trace [file join $cases compute_no_restore.trace]]
} -returnCodes error -match glob -result "*shows no restore with valid after the evaluate edge 4"

test narrow-tile "sources of an 8-row tile against the 16-row trace are refused" -body {
    set small [dict create variant sl rows 8]
    set eight [compute::operation compute 8 8]
    levels::compare [compute::sources $small $settings $eight $vdd] 8 $vdd $settings [controller compute]
} -returnCodes error -match glob -result "*the trace holds 16 rows, the bench 8"

test missing-trace "a run that leaves no trace is refused" -setup {
    set saved $levels::tools
    dict set levels::tools vvp true
} -body {
    sim::say compute_levels "compiling the controller with a vvp that writes no trace"
    levels::run [file join $scratch no_trace] $operation(compute)
} -cleanup {
    set levels::tools $saved
} -returnCodes error -match glob -result "*vvp left no trace in *, so trace::read_trace: *icarus.trace is missing"

test missing-iverilog "a missing iverilog is an error" -setup {
    set saved $levels::tools
    dict set levels::tools iverilog no_such_iverilog
} -body {
    levels::run [file join $scratch no_iverilog] $operation(compute)
} -cleanup {
    set levels::tools $saved
} -returnCodes error -match glob -result "*no_such_iverilog is not on PATH*"

test failed-compile "a compile that fails is an error" -setup {
    set saved $levels::root
    set levels::root [file join $scratch no_root]
} -body {
    levels::run [file join $scratch bad_compile] $operation(compute)
} -cleanup {
    set levels::root $saved
} -returnCodes error -match glob -result "*iverilog failed on the trace testbench*"

cleanupTests
