# One compute operation of the sizing study, run and reduced

namespace eval operation {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# End of the transient in ns, 3.2 ns after the start of the read
proc operation::end_ns {sizes} {
    return [expr {3.2 + [column::shift_ps $sizes] / 1000.0}]
}

# The extracted bitcell that the study's read stacks come from
proc operation::extracted {} {
    variable root
    set file [file join $root build extracted bitcell_sl.spice]
    if {![file exists $file]} {
        error "operation::extracted: no $file, run signoff extract signoff/compute_array.toml bitcell_sl"
    }
    return $file
}

# Read stacks of the data and replica columns, the data's MN5 at mn5_w if given
proc operation::stacks {sizes} {
    set file [operation::extracted]
    set mn5_w [expr {[dict exists $sizes mn5_w] ? [dict get $sizes mn5_w] : ""}]
    return [list [lindex [column::read_stack $file data_stack $mn5_w] 0] \
        [lindex [column::read_stack $file replica_stack] 0]]
}

# SL wiring capacitance in fF of one extracted cell
proc operation::sl_ff {} {
    return [dict get [lindex [column::read_stack [operation::extracted] sl_stack] 1] sl]
}

# Deck of one operation at a corner
proc operation::deck {corner sizes {mismatch 0}} {
    set sizes [dict merge [column::defaults] $sizes]
    set sl_ff [expr {[dict get $sizes sl_model] eq "ideal" ? 0 : [operation::sl_ff]}]
    return [join [list "Compute operation of the tile's read path" \
        [sim::header $corner $mismatch] \
        [column::tile $sizes [operation::stacks $sizes] $sl_ff] \
        [column::control $corner $sizes [operation::end_ns $sizes]]] \n]
}

# Figures that every run must print, by scheme, columns and SL model
proc operation::required {sizes} {
    set sizes [dict merge [column::defaults] $sizes]
    set scheme [dict get $sizes scheme]
    set names {t_rwl_rise}
    foreach c [column::full_columns $sizes] {
        lappend names level_$c trip_high_$c trip_low_$c
    }
    if {$scheme ne "ratioed"} {
        lappend names t_rwl_fall
    }
    if {$scheme eq "replica"} {
        lappend names trip_detector t_detector level_replica
    }
    if {[dict get $sizes sl_model] eq "drawn"} {
        for {set j 0} {$j < [llength [column::strap_order $sizes]]} {incr j} {
            lappend names sl_rwl_$j sl_peak_$j
        }
    }
    return $names
}

# Signed margin of each case and sensing inverter, in mV
# A stored one in either row must bring the RBL below the high trip, and two
# ones below the low trip. Each column is held to its own inverters' trips.
# Each entry is named by the column's label in sizes.
proc operation::margins {values {sizes {}}} {
    set margins {}
    foreach c [column::full_columns $sizes] {
        set case [column::case_of $c]
        set label [column::label $sizes $c]
        set level [dict get $values level_$c]
        set high [dict get $values trip_high_$c]
        set low [dict get $values trip_low_$c]
        set ones [expr {[string index $case 0] + [string index $case 1]}]
        set above_high [expr {1000 * ($level - $high)}]
        set above_low [expr {1000 * ($level - $low)}]
        lappend margins [list $label high [expr {$ones > 0 ? -$above_high : $above_high}]] \
            [list $label low [expr {$ones == 2 ? -$above_low : $above_low}]]
    }
    return $margins
}

# Reduce the figures and waveforms of a finished run into one result dict
proc operation::reduce {folder corner sizes values} {
    set sizes [dict merge [column::defaults] $sizes]
    set end_ns [operation::end_ns $sizes]
    set scheme [dict get $sizes scheme]
    set names {v(rwl15)}
    set cases {}
    foreach c [column::full_columns $sizes] {
        lappend names v(or$c) v(nor$c) v(and$c) v(nand$c)
        dict set cases [column::label $sizes $c] \
            [list OR v(or$c) NOR v(nor$c) AND v(and$c) NAND v(nand$c)]
    }
    if {$scheme eq "replica"} {
        lappend names v(rbl_rep)
    }
    set settle [column::settle [file join $folder outputs.txt] $names $cases \
        [dict get $corner vdd] [dict get $values t_rwl_rise]]
    # An output that is never correct takes the time to the end of the transient
    set never_ns [expr {$end_ns - 1e9 * [dict get $values t_rwl_rise]}]
    set margins [operation::margins $values $sizes]
    set result [dict create values $values margins $margins settle $settle \
        worst [reduce::margin $margins] latest [reduce::window $settle $never_ns]]
    if {[dict get $sizes sl_model] eq "drawn"} {
        set at_rwl {}
        set peak {}
        foreach entry [column::strap_order $sizes] {
            set j [llength $at_rwl]
            lappend at_rwl [list [lindex $entry 0] [lindex $entry 1] [expr {1000 * [dict get $values sl_rwl_$j]}]]
            lappend peak [list [lindex $entry 0] [lindex $entry 1] [expr {1000 * [dict get $values sl_peak_$j]}]]
        }
        dict set result sl_rwl $at_rwl
        dict set result sl_peak $peak
        dict set result sl_rwl_worst [reduce::extreme operation::reduce $at_rwl 0 greatest]
        dict set result sl_peak_worst [reduce::extreme operation::reduce $peak 0 greatest]
    }
    if {$scheme eq "replica"} {
        dict set result loop_ps [expr {1e12 * ([dict get $values t_rwl_fall] - [dict get $values t_detector])}]
        dict set result overshoot_mv [expr {1000 * ([dict get $values trip_detector] - [dict get $values level_replica])}]
    }
    return $result
}

# Run one operation at each of several corners or seeds at once
# Each item is {folder corner sizes mismatch seed}. Returns the results in order.
proc operation::run_many {items jobs script} {
    set runs {}
    foreach item $items {
        lassign $item folder corner sizes mismatch seed
        set sizes [dict merge [column::defaults] $sizes]
        lappend runs [list $folder operation [operation::deck $corner $sizes $mismatch] \
            [operation::required $sizes] $seed]
    }
    set results {}
    foreach item $items values [sim::run_many $runs $jobs $script] {
        lassign $item folder corner sizes
        lappend results [operation::reduce [file normalize $folder] $corner $sizes $values]
    }
    return $results
}
