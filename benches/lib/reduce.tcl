# Reducers of the compute benches

namespace eval reduce {}

# Finite number check
# string is double accepts NaN and Inf, which the comparisons with Inf refuse.
proc reduce::finite {value} {
    expr {[string is double -strict $value] && $value > -Inf && $value < Inf}
}

# Extreme entry of a list
# Each entry is {case name value}; a never is read as the substitute.
# The first entry keeps its place on a tie.
proc reduce::extreme {caller entries substitute direction} {
    if {[catch {llength $entries} count]} {
        error "$caller: entries are not a list"
    }
    if {$count == 0} {
        error "$caller: no entries"
    }
    set best {}
    foreach entry $entries {
        if {[catch {llength $entry} size] || $size != 3} {
            error "$caller: entry [list $entry] is not three elements"
        }
        lassign $entry case name value
        if {$value eq "never"} {
            set value $substitute
        } elseif {![finite $value]} {
            error "$caller: value [list $value] of case [list $case] $name\
                   is not a finite number or never"
        }
        if {$best eq ""
                || ($direction eq "least" && $value < [lindex $best 0])
                || ($direction eq "greatest" && $value > [lindex $best 0])} {
            set best [list $value $case $name]
        }
    }
    return $best
}

# Worst sensing margin
proc reduce::margin {entries {never_mv -1000}} {
    if {![finite $never_mv]} {
        error "reduce::margin: never_mv [list $never_mv] is not a finite number"
    }
    extreme reduce::margin $entries $never_mv least
}

# Latest settling time
proc reduce::window {entries end_ns} {
    if {![finite $end_ns]} {
        error "reduce::window: end_ns [list $end_ns] is not a finite number"
    }
    extreme reduce::window $entries $end_ns greatest
}
