# Shared set-up of the sizing scripts

set study_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach file {sizing/lib/sim.tcl sizing/lib/column.tcl sizing/lib/operation.tcl benches/lib/reduce.tcl} {
    source [file join $study_root $file]
}

namespace eval study {}

# Parallel ngspice runs, one thread each, from SIZING_JOBS or four
proc study::jobs {} {
    if {[info exists ::env(SIZING_JOBS)]} {
        set jobs $::env(SIZING_JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "study::jobs: SIZING_JOBS must be a whole number of at least 1, not $jobs"
        }
        return $jobs
    }
    return 4
}

# Format a number to a given count of decimals
proc study::fixed {value digits} {
    return [format "%.${digits}f" $value]
}

# Met or missed against a bound
proc study::verdict {value bound sense} {
    if {$sense eq "min"} {
        return [expr {$value >= $bound ? "met" : "missed"}]
    }
    return [expr {$value <= $bound ? "met" : "missed"}]
}
