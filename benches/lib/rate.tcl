# Simulation rate of a tile

namespace eval rate {}

# Clock, edges, step and end of the operation
# The transient step is the sizing study's, and it bounds ngspice's largest
# internal step, so it sets much of the cost.
proc rate::defaults {} {
    return {
        clock_ns 1.0
        edge_ps 20
        step_ps 2
        end_clocks 5
    }
}

# Piecewise-linear source text from a start level and a list of {clock level} edges
# Each edge starts at its clock, in clocks, and ramps for edge_ps.
proc rate::pwl {settings start edges} {
    dict with settings {}
    set level [expr {$start ? "{vsupply}" : 0}]
    set points [list 0 $level]
    foreach edge $edges {
        lassign $edge clock value
        set at [expr {round($clock * $clock_ns * 1000)}]
        lappend points ${at}p $level
        set level [expr {$value ? "{vsupply}" : 0}]
        lappend points [expr {$at + $edge_ps}]p $level
    }
    return "pwl([join $points])"
}

# Deck of one compute operation on the tile's last row pair
# Precharge is applied from the start and released at clock 2. SL_SEL of the
# last pair rises at clock 1, and RWL_IN of its two rows rises at clock 2.
# DONE then turns the RWLs off in the drivers. At clock 4 RWL_IN, SL_SEL and
# PRE_N fall, and the transient ends at clock 5.
# In the split-SL tile every RWL_IN is high in idle, as the idle remedy of
# the sizing study asks. The controller drops them all at clock 1, when the
# SL falls, raises the two selected ones at clock 2, and raises them all
# again at clock 4.5, half a clock after SL_SEL falls, once the SL is back
# near VDD. In the plain twin every RWL_IN is low in idle.
# The data are set by .ic on Q and QB of each data cell.
proc rate::deck {tile corner {settings {}}} {
    set settings [dict merge [rate::defaults] $settings]
    dict with settings {}
    set vdd [dict get $corner vdd]
    set rows [dict get $tile rows]
    set columns [dict get $tile columns]
    set sl [expr {[dict get $tile variant] eq "sl"}]
    set a [expr {$rows - 2}]
    set b [expr {$rows - 1}]
    set pair [expr {$rows / 2 - 1}]
    set name [dict get $tile name]
    set lines [list "One compute operation on $name at [dict get $corner name]" \
        [sim::header $corner] {*}[tile_deck::includes $tile] [tile_deck::instance $tile]]

    # Supplies and the tile's inputs
    lappend lines "vdd vdd 0 dc {vsupply}" "vss vss 0 dc 0" \
        "vpre pre_n 0 [rate::pwl $settings 0 {{2 1} {4 0}}]"
    if {$sl} {
        for {set p 0} {$p < $rows / 2} {incr p} {
            if {$p == $pair} {
                lappend lines "vsel$p sl_sel_$p 0 [rate::pwl $settings 0 {{1 1} {4 0}}]"
            } else {
                lappend lines "vsel$p sl_sel_$p 0 dc 0"
            }
        }
    }
    for {set r 0} {$r < $rows} {incr r} {
        set selected [expr {$r == $a || $r == $b}]
        if {$sl && $selected} {
            set source [rate::pwl $settings 1 {{1 0} {2 1} {4 0} {4.5 1}}]
        } elseif {$sl} {
            set source [rate::pwl $settings 1 {{1 0} {4.5 1}}]
        } elseif {$selected} {
            set source [rate::pwl $settings 0 {{2 1} {4 0}}]
        } else {
            set source "dc 0"
        }
        lappend lines "vin$r rwl_in_$r 0 $source"
    }

    # Stored data, zeros outside rows a and b
    # Without an initial condition the operating point leaves each cell at
    # its metastable point, with current through both of its inverters.
    set cells {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set case [tile_deck::case_of $c]
            set value [expr {$r == $a ? [string index $case 0] : $r == $b ? [string index $case 1] : 0}]
            lappend cells [list $r $c $value]
        }
    }
    lappend lines {*}[tile_deck::store $tile $cells $vdd .ic]

    # Transient, the end it reached and ngspice's time
    set end [expr {round($end_clocks * $clock_ns * 1000)}]
    lappend lines .control "save done" "tran ${step_ps}p ${end}p" \
        "let end_ns = time\[length(time) - 1\] * 1e9" "print end_ns" \
        "rusage totalcputime" .endc .end
    return [join $lines \n]
}

# Simulated and spent time from an ngspice log
# The log must give end_ns once and ngspice's total time once, as CPU time
# or, from an ngspice built without getrusage, as elapsed time. Returns a
# dict of sim_ns, cpu_s and s_per_ns. The end must lie within 0.1% of the
# transient's end in ns, so a run that stopped early fails.
proc rate::read_log {text end_ns} {
    set ends [regexp -all -inline -line {^\s*end_ns\s*=\s*(\S+)\s*$} $text]
    if {[llength $ends] != 2} {
        error "the log gives end_ns [expr {[llength $ends] / 2}] times, not once"
    }
    set sim_ns [lindex $ends 1]
    if {![reduce::finite $sim_ns]} {
        error "the log's end_ns is not a number: [list $sim_ns]"
    }
    if {abs($sim_ns - $end_ns) > 1e-3 * $end_ns} {
        error "the transient ended at $sim_ns ns, not at $end_ns ns"
    }
    set times [regexp -all -inline -line {^\s*Total (?:CPU|elapsed) time \(seconds\)\s*=\s*(\S+)\s*$} $text]
    if {[llength $times] != 2} {
        error "the log gives ngspice's total time [expr {[llength $times] / 2}] times, not once"
    }
    set cpu_s [lindex $times 1]
    if {![reduce::finite $cpu_s] || $cpu_s <= 0} {
        error "ngspice's total time in the log is not a positive number: [list $cpu_s]"
    }
    return [dict create sim_ns $sim_ns cpu_s $cpu_s s_per_ns [expr {$cpu_s / $sim_ns}]]
}

# Check a finished run and read its figures
# A missing log, a non-zero exit status of ngspice, an error or warning in
# the log, and a log that read_log cannot read are errors.
proc rate::finish {log status message end_ns} {
    set text [sim::checked_log $log $status $message]
    return [rate::read_log $text $end_ns]
}
