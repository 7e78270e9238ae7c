# Bench levels against the controller

namespace eval levels {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # A source's level may lie this far from its rail, as a fraction of VDD
    variable band 0.1

    # Icarus programs, by their role
    variable tools {iverilog iverilog vvp vvp}

    # Controller inputs of the trace testbench, as trace::ports gives them
    # from a Verilator build (tests/trace.test uses the same list)
    variable inputs {clk 0 0 rst_n 0 0 start 0 0 a 3 0 b 3 0 done 0 0
                     sense_or 15 0 sense_nor 15 0 sense_and 15 0 sense_nand 15 0}

    # Stimulus of one operation, in ps. Reset is released between the first
    # and second edge, start is high over the third edge only, so the
    # controller takes it there, and DONE rises between the fourth and fifth
    # edge, inside the evaluate phase that the fourth edge begins.
    variable plan {
        cycles 10
        release_ps 1600
        start_ps 2600
        start_end_ps 3600
        done_ps 4600
        done_end_ps 8600
    }
}

# Edge at which the controller takes start in the stimulus of levels::run
proc levels::taken {} {
    variable plan
    set period [set trace::period_ps]
    # The first rising edge while start is high
    expr {[dict get $plan start_ps] / $period + 1}
}

# Value of a SPICE number, with its scale suffix
proc levels::number {text where} {
    if {[catch {reduce::spice_number $text} value]} {
        error "$where: [list $text] is not a number"
    }
    return $value
}

# Points of a pwl(...) value, {time volts ...} with times in s
proc levels::points {text where} {
    if {![regexp -nocase {^pwl\s*\(([^()]*)\)$} [string trim $text] -> body]} {
        error "$where: [list $text] is not one pwl(...)"
    }
    set words [regexp -all -inline {[^\s,]+} $body]
    if {[llength $words] < 2 || [llength $words] % 2} {
        error "$where: the pwl holds [llength $words] numbers, not pairs of time and value"
    }
    set points {}
    set last -Inf
    foreach {time value} $words {
        set time [levels::number $time $where]
        set value [levels::number $value $where]
        if {$time < 0 || $time <= $last} {
            error "$where: pwl time [list $time] s does not follow [list $last] s"
        }
        set last $time
        lappend points $time $value
    }
    return $points
}

# Value of pwl points at a time in s, held before the first and after the last
proc levels::at {points time} {
    set previous ""
    foreach {t v} $points {
        if {$time < $t} {
            if {$previous eq ""} {
                return $v
            }
            lassign $previous t0 v0
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    return [lindex $points end]
}

# Levels that the bench applies at a time in ns, from compute::sources lines
# Returns a dict of PRE_N, SL_SEL with one bit per row pair and RWL_IN with
# one bit per row, each list from index 0, as compute::levels gives them. A
# source is 1 above VDD/2 and 0 below, and a level farther than the band from
# its rail is refused, as is a controller source that is not
# "vNAME name 0 pwl(...)", one given twice, and one that is missing. Other
# lines (the supplies) are passed over.
proc levels::applied {lines rows vdd time_ns} {
    variable band
    if {$rows < 2 || $rows % 2} {
        error "levels::applied: $rows rows hold no row pairs"
    }
    set time [expr {$time_ns * 1e-9}]
    set near [expr {$band * $vdd}]
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $words 0]]
        if {![regexp {^v(pre_n|sl_sel_([0-9]+)|rwl_in_([0-9]+))$} $name -> node pair row]} {
            continue
        }
        set where "levels::applied: source $name"
        if {$pair ne "" && $pair >= $rows / 2 || $row ne "" && $row >= $rows} {
            error "$where is past the $rows rows of the tile"
        }
        if {![regexp -nocase {^\S+\s+(\S+)\s+(\S+)\s+(.*)$} [string trim $line] -> plus minus value]
                || [string tolower $plus] ne $node || $minus ne "0"} {
            error "$where is not \"$name $node 0 pwl(...)\": $line"
        }
        if {[dict exists $found $name]} {
            error "$where is given twice"
        }
        set volts [levels::at [levels::points $value $where] $time]
        set bit [expr {$volts > $vdd / 2.0}]
        if {abs($volts - $bit * $vdd) > $near} {
            error "$where is [format %.3f $volts] V at $time_ns ns, neither near 0 nor near VDD $vdd V"
        }
        dict set found $name $bit
    }

    # Every source of the controller's outputs
    set names [list vpre_n]
    for {set p 0} {$p < $rows / 2} {incr p} {
        lappend names vsl_sel_$p
    }
    for {set r 0} {$r < $rows} {incr r} {
        lappend names vrwl_in_$r
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "levels::applied: no source $name among the bench's lines"
        }
    }
    set levels [dict create PRE_N [dict get $found vpre_n]]
    dict set levels SL_SEL [lmap name [lrange $names 1 [expr {$rows / 2}]] {dict get $found $name}]
    dict set levels RWL_IN [lmap name [lrange $names [expr {$rows / 2 + 1}] end] {dict get $found $name}]
    return $levels
}

# Stimulus text of one operation, in the format of trace::read_stimulus
proc levels::stimulus {operation} {
    variable plan
    dict with plan {}
    set a [dict get $operation a]
    set b [dict get $operation b]
    return [join [list \
        "# Generated by benches/lib/levels.tcl for [dict get $operation name], rows $a and $b" \
        "cycles $cycles" \
        "0 rst_n 0" \
        "$release_ps rst_n 1" \
        "$start_ps a $a" \
        "$start_ps b $b" \
        "$start_ps start 1" \
        "$start_end_ps start 0" \
        "$done_ps done 1" \
        "$done_end_ps done 0"] \n]\n
}

# Path of an Icarus program
proc levels::tool {role} {
    variable tools
    set program [dict get $tools $role]
    set path [auto_execok $program]
    if {$path eq ""} {
        error "levels::run: $program is not on PATH, and the controller trace needs it"
    }
    return [lindex $path 0]
}

# Run one operation through the controller in Icarus
# Writes the stimulus and the testbench's include into folder, compiles the
# split-SL controller (its default) with rtl/row_controller_trace_tb.v,
# runs it and returns the trace records {cycle PRE_N SL_SEL RWL_IN valid}.
proc levels::run {folder operation} {
    variable root
    variable inputs
    variable plan
    set iverilog [levels::tool iverilog]
    set vvp [levels::tool vvp]
    file mkdir $folder
    set folder [file normalize $folder]
    foreach name {operation.stim trace_events.vh trace_tb.vvp icarus.trace icarus.log} {
        file delete [file join $folder $name]
    }

    # Stimulus and include
    set stimulus_file [file join $folder operation.stim]
    set channel [open $stimulus_file w]
    puts -nonewline $channel [levels::stimulus $operation]
    close $channel
    set stimulus [trace::read_stimulus $stimulus_file $inputs]
    set cycles [dict get $stimulus cycles]
    set timeline [trace::timeline $stimulus $inputs]
    set channel [open [file join $folder trace_events.vh] w]
    puts -nonewline $channel [trace::verilog_events $timeline $inputs $cycles operation.stim]
    close $channel

    # Compile and run
    if {[catch {exec $iverilog -g2005 -Wall -Wno-timescale -I $folder -o [file join $folder trace_tb.vvp] \
                    [file join $root rtl row_controller_trace_tb.v] [file join $root rtl row_controller.v] \
                    </dev/null 2>@1} message]} {
        error "levels::run: iverilog failed on the trace testbench: $message"
    }
    if {[catch {exec sh -c {cd "$1" && exec "$2" -n trace_tb.vvp +trace=icarus.trace > icarus.log 2>&1} \
                    sh $folder $vvp} message]} {
        error "levels::run: vvp failed on the trace testbench in $folder: $message"
    }

    # Trace
    set trace_file [file join $folder icarus.trace]
    if {![file isfile $trace_file]} {
        error "levels::run: vvp left no trace in $folder, so trace::read_trace: $trace_file is missing"
    }
    set records [trace::read_trace $trace_file]
    if {[llength $records] != $cycles} {
        error "levels::run: $trace_file holds [llength $records] cycles, not $cycles"
    }
    return $records
}

# Trace cycles of each phase of one operation
# idle is the cycle before the edge that takes start, sl_low the cycle after
# it, and evaluate the cycles from the next edge up to the controller's
# restore, the first cycle after it in which valid is high.
proc levels::phases {records taken} {
    if {$taken < 2} {
        error "levels::phases: start taken at edge $taken leaves no idle cycle before it"
    }
    set restore ""
    foreach record [lrange $records [expr {$taken + 1}] end] {
        if {[lindex $record 4] eq "1"} {
            set restore [lindex $record 0]
            break
        }
    }
    if {$restore eq ""} {
        error "levels::phases: the trace of [llength $records] cycles shows no restore with valid\
               after the evaluate edge [expr {$taken + 1}]"
    }
    set evaluate {}
    for {set cycle [expr {$taken + 1}]} {$cycle < $restore} {incr cycle} {
        lappend evaluate $cycle
    }
    return [dict create idle [list [expr {$taken - 1}]] sl_low [list $taken] evaluate $evaluate]
}

# Levels of a trace record in the form of levels::applied
proc levels::record_levels {record rows} {
    lassign $record cycle pre_n sl_sel rwl_in valid
    if {[string length $sl_sel] != $rows / 2 || [string length $rwl_in] != $rows} {
        error "levels::compare: the trace holds [string length $rwl_in] rows, the bench $rows"
    }
    return [dict create PRE_N $pre_n SL_SEL [lreverse [split $sl_sel ""]] \
        RWL_IN [lreverse [split $rwl_in ""]]]
}

# Differences between the bench's levels and the controller's, phase by phase
# The bench's sources are sampled in the middle of each phase of
# compute::schedule and compared with every trace cycle of the same phase.
# Returns one line per phase, signal and bit that differs, with the bench's
# level, the controller's and the cycles in which the controller has it.
proc levels::compare {sources rows vdd settings records {taken ""}} {
    if {$taken eq ""} {
        set taken [levels::taken]
    }
    set schedule [compute::schedule [dict merge [compute::defaults] $settings]]
    set cycles [levels::phases $records $taken]
    set lines {}
    foreach phase {idle sl_low evaluate} next {sl_low evaluate end} {
        set middle [expr {([dict get $schedule $phase] + [dict get $schedule $next]) / 2.0}]
        set bench [levels::applied $sources $rows $vdd $middle]
        set differ {}
        foreach cycle [dict get $cycles $phase] {
            set controller [levels::record_levels [lindex $records [expr {$cycle - 1}]] $rows]
            foreach signal {PRE_N SL_SEL RWL_IN} {
                set bit 0
                foreach applied [dict get $bench $signal] traced [dict get $controller $signal] {
                    if {$applied != $traced} {
                        dict lappend differ [list $signal $bit $applied $traced] $cycle
                    }
                    incr bit
                }
            }
        }
        foreach signal {PRE_N SL_SEL RWL_IN} {
            foreach key [lsort -index 1 -integer [lsearch -all -inline -index 0 [dict keys $differ] $signal]] {
                lassign $key signal bit applied traced
                set in [dict get $differ $key]
                lappend lines "$phase $signal bit $bit: bench $applied, controller $traced in\
                               cycle[expr {[llength $in] > 1 ? "s" : ""}] [join $in {, }]"
            }
        }
    }
    return $lines
}
