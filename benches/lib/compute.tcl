# Compute operations on a tile

namespace eval compute {}

# Clock, edges, window and sweep of the benches
# The transient ends window_ns after the evaluate edge, and at least
# min_window_ns after the RWL's 50% rise. A settled output lies within
# band of VDD from its rail. The trips are swept in steps of sweep_mv from
# sweep_low to sweep_high, as fractions of VDD, which hold every trip of the
# sense pair at every corner with room to spare. The operation starts from
# the precharged idle state, which the operating point gives, so a short
# idle phase loses nothing. Every output port drives the load of the tile's
# port table, one input of load_cell and the wire of done_wire_ff on DONE and
# of output_wire_ff on each sense output, with the cell taken from the
# standard-cell netlist library, which the bench sets.
proc compute::defaults {} {
    return {
        clock_ns 1.0
        edge_ps 20
        step_ps 10
        idle_clocks 0.2
        window_ns 2.5
        min_window_ns 2.2
        band 0.1
        sweep_mv 10
        sweep_low 0.1
        sweep_high 0.9
        load_cell sg13g2_inv_1
        done_wire_ff 20
        output_wire_ff 5
        library {}
    }
}

# Rows and stored cases of an operation
# compute reads the last row pair, with cases 00, 01 and 10 in columns 0 to
# 2 and 11 in the others. cross reads one row of each of the last two pairs,
# with row a holding ones in every column but the last and row b a one in
# the last. Each case gives the value of row a, then of row b.
proc compute::operation {name rows columns} {
    if {$rows < 4 || $rows % 2 || $columns < 2} {
        error "compute::operation: a tile of $rows rows and $columns columns has no two row pairs"
    }
    switch -- $name {
        compute {
            set a [expr {$rows - 2}]
            set b [expr {$rows - 1}]
            set cases {}
            for {set c 0} {$c < $columns} {incr c} {
                lappend cases [tile_deck::case_of $c]
            }
        }
        cross {
            set a [expr {$rows - 3}]
            set b [expr {$rows - 2}]
            set cases [concat [lrepeat [expr {$columns - 1}] 10] 01]
        }
        default {
            error "compute::operation: no operation [list $name], only compute and cross"
        }
    }
    return [dict create name $name a $a b $b cases $cases]
}

# Phases of the bench and the time each starts, in ns
proc compute::schedule {settings} {
    dict with settings {}
    set sl_low [expr {$idle_clocks * $clock_ns}]
    set evaluate [expr {$sl_low + $clock_ns}]
    return [list idle 0.0 sl_low $sl_low evaluate $evaluate end [expr {$evaluate + $window_ns}]]
}

# Levels of the controller's outputs in a phase, 1 for VDD
# Returns a dict of PRE_N, SL_SEL with one bit per row pair and RWL_IN with
# one bit per row, each list from index 0. In idle every RWL_IN is high in
# the split-SL tile and low in the twin. In SL low the pairs of rows a and
# b are selected and every RWL_IN is low, and in evaluate precharge is
# released and RWL_IN of rows a and b is high.
proc compute::levels {variant rows a b phase} {
    if {$variant ni {sl plain}} {
        error "compute::levels: no variant [list $variant]"
    }
    foreach row [list $a $b] {
        if {![string is integer -strict $row] || $row < 0 || $row >= $rows} {
            error "compute::levels: no row [list $row] in $rows rows"
        }
    }
    set idle_rwl [expr {$variant eq "sl"}]
    set none [lrepeat [expr {$rows / 2}] 0]
    set selected $none
    lset selected [expr {$a / 2}] 1
    lset selected [expr {$b / 2}] 1
    set read [lrepeat $rows 0]
    lset read $a 1
    lset read $b 1
    switch -- $phase {
        idle {
            return [dict create PRE_N 0 SL_SEL $none RWL_IN [lrepeat $rows $idle_rwl]]
        }
        sl_low {
            return [dict create PRE_N 0 SL_SEL $selected RWL_IN [lrepeat $rows 0]]
        }
        evaluate {
            return [dict create PRE_N 1 SL_SEL $selected RWL_IN $read]
        }
        default {
            error "compute::levels: no phase [list $phase]"
        }
    }
}

# Piecewise-linear source from the level of each phase
# Each change starts at its phase's start and ramps for edge_ps.
proc compute::pwl {settings vdd levels} {
    set schedule [compute::schedule $settings]
    set edge [expr {[dict get $settings edge_ps] * 1e-3}]
    set level [lindex $levels 0]
    set points [list 0 [expr {$level * $vdd}]]
    foreach phase {sl_low evaluate} next [lrange $levels 1 end] {
        if {$next == $level} {
            continue
        }
        set start [dict get $schedule $phase]
        lappend points [format %.4fn $start] [expr {$level * $vdd}] \
            [format %.4fn [expr {$start + $edge}]] [expr {$next * $vdd}]
        set level $next
    }
    return "pwl([join $points])"
}

# Sources of the tile's inputs through the phases
proc compute::sources {tile settings operation vdd} {
    set variant [dict get $tile variant]
    set rows [dict get $tile rows]
    set phases {}
    foreach phase {idle sl_low evaluate} {
        lappend phases [compute::levels $variant $rows [dict get $operation a] [dict get $operation b] $phase]
    }
    set lines [list "vdd vdd 0 dc $vdd" "vss vss 0 dc 0"]
    lappend lines "vpre_n pre_n 0 [compute::pwl $settings $vdd [lmap levels $phases {dict get $levels PRE_N}]]"
    if {$variant eq "sl"} {
        for {set p 0} {$p < $rows / 2} {incr p} {
            lappend lines "vsl_sel_$p sl_sel_$p 0 [compute::pwl $settings $vdd \
                [lmap levels $phases {lindex [dict get $levels SL_SEL] $p}]]"
        }
    }
    for {set r 0} {$r < $rows} {incr r} {
        lappend lines "vrwl_in_$r rwl_in_$r 0 [compute::pwl $settings $vdd \
            [lmap levels $phases {lindex [dict get $levels RWL_IN] $r}]]"
    }
    return $lines
}

# The kit's standard-cell netlists, which hold the load cell of the ports
proc compute::library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "compute::library: PDK_ROOT is not set"
    }
    set file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file isfile $file]} {
        error "compute::library: the kit's standard-cell netlists $file are missing"
    }
    return $file
}

# Device lines of one output port's load: one input of cell and wire_ff of wire
proc compute::port_load {port cell wire_ff} {
    if {![string is double -strict $wire_ff] || $wire_ff < 0} {
        error "compute::port_load: wire of [list $wire_ff] fF on $port is no capacitance"
    }
    return [list "xload_$port load_$port $port vdd vss $cell" "cwire_$port $port vss ${wire_ff}f"]
}

# Loads on the tile's output ports
# Each of DONE and the four sense outputs of every column drives one input
# of the load cell and its wire's capacitance, as the port table states.
proc compute::loads {tile settings} {
    set settings [dict merge [compute::defaults] $settings]
    dict with settings {}
    if {$library eq ""} {
        error "compute::loads: no standard-cell library for the loads on the output ports"
    }
    foreach wire [list $done_wire_ff $output_wire_ff] {
        if {![string is double -strict $wire] || $wire < 0} {
            error "compute::loads: wire of [list $wire] fF is no capacitance"
        }
    }
    set lines [list ".include $library"]
    set ports {}
    foreach port [dict get $tile ports] {
        set port [string tolower $port]
        if {$port eq "done" || [regexp {^(or|nor|and|nand)_[0-9]+$} $port]} {
            lappend ports $port
        }
    }
    if {"done" ni $ports} {
        error "compute::loads: the tile [dict get $tile name] has no DONE port"
    }
    foreach port $ports {
        set wire [expr {$port eq "done" ? $done_wire_ff : $output_wire_ff}]
        lappend lines {*}[compute::port_load $port $load_cell $wire]
    }
    return $lines
}

# Stored value of every data cell, zeros outside rows a and b
proc compute::stored {tile operation} {
    set cells {}
    dict with operation {}
    for {set r 0} {$r < [dict get $tile rows]} {incr r} {
        set c 0
        foreach case $cases {
            set value [expr {$r == $a ? [string index $case 0] : $r == $b ? [string index $case 1] : 0}]
            lappend cells [list $r $c $value]
            incr c
        }
    }
    return $cells
}

# Probed nodes of the tile
# Returns a dict of rwl (the selected rows' RWLs), sl (the SL terminal of
# MN5 at every cell of the selected rows in the split-SL tile, each node
# once), rbl, high
# and low (each column's RBL and the outputs of its two sensing inverters)
# and outputs (each column's OR, NOR, AND and NAND ports).
proc compute::probes {tile operation} {
    set rows [list [dict get $operation a] [dict get $operation b]]
    set probes [dict create rwl {} sl {} rbl {} high {} low {} outputs {}]
    foreach row $rows {
        dict lappend probes rwl [tile_deck::net $tile rwl_$row]
        if {[dict get $tile variant] eq "sl"} {
            foreach probe [tile_sl::probes $tile $row] {
                if {[lindex $probe 2] ni [dict get $probes sl]} {
                    dict lappend probes sl [lindex $probe 2]
                }
            }
        }
    }
    for {set c 0} {$c < [dict get $tile columns]} {incr c} {
        dict lappend probes rbl [tile_deck::net $tile rbl_$c]
        dict lappend probes high [tile_deck::inner $tile xs$c high_y]
        dict lappend probes low [tile_deck::inner $tile xs$c low_y]
        dict lappend probes outputs [list or_$c nor_$c and_$c nand_$c]
    }
    return $probes
}

# Deck of one operation
# The stored values are held by bench switches through the transient's
# operating point and released within the first edge_ps of the idle phase.
# The transient runs through the phases with every RBL's bench switch
# open. The switches then close, and a DC sweep of the forced RBLs finds the
# trip of each column's two sensing inverters at the same corner.
proc compute::deck {tile settings operation corner vdd header} {
    set settings [dict merge [compute::defaults] $settings]
    set probes [compute::probes $tile $operation]
    set schedule [compute::schedule $settings]
    set lines [list "[dict get $operation name] on [dict get $tile name] at $corner" \
        ".include $header" {*}[tile_deck::includes $tile] [tile_deck::instance $tile] \
        "" "* Supplies and the controller's levels" {*}[compute::sources $tile $settings $operation $vdd] \
        "" "* Loads on the output ports" {*}[compute::loads $tile $settings] \
        "" "* Stored data, held by bench switches through the operating point" \
        {*}[tile_deck::hold $tile [compute::stored $tile $operation] $vdd [dict get $settings edge_ps]] \
        "" "* Bench switches that force every RBL for the trip sweep" \
        "vforce force 0 dc 0" "vswitch switch_on 0 dc 0" \
        ".model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12"]
    set c 0
    foreach rbl [dict get $probes rbl] {
        lappend lines "sforce$c $rbl force switch_on 0 force_switch"
        incr c
    }
    set transient [concat [dict get $probes rwl] [dict get $probes sl] [dict get $probes rbl] \
        {*}[dict get $probes outputs]]
    set sweep [concat [dict get $probes high] [dict get $probes low]]
    set end [dict get $schedule end]
    set step [expr {[dict get $settings sweep_mv] / 1000.0}]
    set low [format %.4f [expr {[dict get $settings sweep_low] * $vdd}]]
    set high [format %.4f [expr {[dict get $settings sweep_high] * $vdd}]]
    lappend lines "" ".control" "save [join [lmap node [concat $transient $sweep] {string cat v( $node )}]]" \
        "tran [dict get $settings step_ps]p [format %.4f $end]n" \
        "wrdata transient.txt [join [lmap node $transient {string cat v( $node )}]]" "rusage totalcputime" \
        "alter vswitch dc=1" "dc vforce $low $high $step" \
        "wrdata sweep.txt [join [lmap node $sweep {string cat v( $node )}]]" "rusage totalcputime" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Signed margins of one column, in mV
# A stored one must bring the RBL below the high trip and two ones below
# the low trip. A trip that the sweep never crossed gives never.
proc compute::margins {label case level high low} {
    set ones [expr {[string index $case 0] + [string index $case 1]}]
    set result {}
    foreach side {high low} trip [list $high $low] wrong_below [list [expr {$ones > 0}] [expr {$ones == 2}]] {
        if {$trip eq "never"} {
            lappend result [list $label $side never]
            continue
        }
        set above [expr {1000.0 * ($level - $trip)}]
        lappend result [list $label $side [expr {$wrong_below ? -$above : $above}]]
    }
    return $result
}

# Figures of a finished run from its two waveform files
# Returns a dict of delay_ns, errors, margin_mv and sl_mv with the worst
# entries (latest, worst_margin), t_rwl and end in s, and by column its
# level, trips and settling times. A never-correct output takes the
# window's end as its time and counts as an error.
proc compute::figures {folder tile operation settings vdd} {
    set settings [dict merge [compute::defaults] $settings]
    set probes [compute::probes $tile $operation]
    set names [lmap node [concat [dict get $probes rwl] [dict get $probes sl] [dict get $probes rbl] \
        {*}[dict get $probes outputs]] {string cat v( $node )}]
    set wave [reduce::table [file join $folder transient.txt] $names]
    set time [dict get $wave scale]
    set sweep_names [lmap node [concat [dict get $probes high] [dict get $probes low]] {string cat v( $node )}]
    set sweep [reduce::table [file join $folder sweep.txt] $sweep_names]
    set input [dict get $sweep scale]
    set half [expr {$vdd / 2.0}]

    # RWL rise, the earlier of the two rows
    set evaluate [expr {[dict get [compute::schedule $settings] evaluate] * 1e-9}]
    set t_rwl Inf
    foreach node [dict get $probes rwl] {
        set t [reduce::crossing $time [dict get $wave v($node)] $half rise $evaluate]
        if {$t eq "never"} {
            error "compute::figures: $node never rises through [format %.3f $half] V after the evaluate edge"
        }
        set t_rwl [expr {min($t_rwl, $t)}]
    }
    set end [lindex $time end]
    set expected_end [expr {[dict get [compute::schedule $settings] end] * 1e-9}]
    if {abs($end - $expected_end) > 1e-12} {
        error "compute::figures: the transient ends at [format %.4f [expr {$end * 1e9}]] ns,\
               not at [format %.4f [expr {$expected_end * 1e9}]] ns"
    }
    set step [expr {[dict get $settings sweep_mv] / 1000.0}]
    foreach {label reached wanted} [list start [lindex $input 0] [expr {[dict get $settings sweep_low] * $vdd}] \
            end [lindex $input end] [expr {[dict get $settings sweep_high] * $vdd}]] {
        if {abs($reached - $wanted) > $step} {
            error "compute::figures: the trip sweep's $label is [format %.4f $reached] V,\
                   not [format %.4f $wanted] V"
        }
    }
    set window_ns [expr {($end - $t_rwl) * 1e9}]
    if {$window_ns < [dict get $settings min_window_ns] - 1e-6} {
        error "compute::figures: the transient ends [format %.3f $window_ns] ns after the RWL rise,\
               not [dict get $settings min_window_ns] ns"
    }

    # SL at the RWL rise, none in the twin
    set sl_mv [expr {[llength [dict get $probes sl]] ? -Inf : ""}]
    foreach node [dict get $probes sl] {
        set sl_mv [expr {max($sl_mv, 1000.0 * [reduce::at $time [dict get $wave v($node)] $t_rwl])}]
    }

    # Outputs, levels and trips of each column
    set band [expr {[dict get $settings band] * $vdd}]
    set settle {}
    set margins {}
    set errors 0
    set columns {}
    set c 0
    foreach case [dict get $operation cases] outputs [dict get $probes outputs] \
            rbl [dict get $probes rbl] high [dict get $probes high] low [dict get $probes low] {
        set label $c/$case
        set record [dict create case $case]
        foreach {output correct} [reduce::expected $case] node $outputs {
            set values [dict get $wave v($node)]
            set settled [reduce::settle $time $values [expr {$correct * $vdd}] $band]
            if {$settled ne "never"} {
                set settled [expr {max(0.0, ($settled - $t_rwl) * 1e9)}]
            }
            lappend settle [list $label $output $settled]
            dict set record $output $settled
            if {([lindex $values end] > $half) != $correct} {
                incr errors
            }
        }
        set level [reduce::at $time [dict get $wave v($rbl)] $end]
        set trip_high [reduce::crossing $input [dict get $sweep v($high)] $half fall]
        set trip_low [reduce::crossing $input [dict get $sweep v($low)] $half fall]
        lappend margins {*}[compute::margins $label $case $level $trip_high $trip_low]
        dict set record level $level
        dict set record trip_high $trip_high
        dict set record trip_low $trip_low
        dict set columns $c $record
        incr c
    }
    set latest [reduce::window $settle $window_ns]
    set worst [reduce::margin $margins]
    return [dict create delay_ns [lindex $latest 0] errors $errors margin_mv [lindex $worst 0] \
        sl_mv $sl_mv latest $latest worst_margin $worst t_rwl $t_rwl end $end columns $columns]
}

# Table of each column's figures, one line per column
# Levels and trips are in mV, settling times in ns after the RWL rise.
proc compute::columns_text {figures} {
    set lines [list "# column case level_mv trip_high_mv trip_low_mv or_ns nor_ns and_ns nand_ns"]
    dict for {c record} [dict get $figures columns] {
        set line [list $c [dict get $record case] [format %.2f [expr {1000 * [dict get $record level]}]]]
        foreach key {trip_high trip_low} {
            set value [dict get $record $key]
            if {$value ne "never"} {
                set value [format %.2f [expr {1000 * $value}]]
            }
            lappend line $value
        }
        foreach output {OR NOR AND NAND} {
            set value [dict get $record $output]
            if {$value ne "never"} {
                set value [format %.4f $value]
            }
            lappend line $value
        }
        lappend lines [join $line]
    }
    return [join $lines \n]
}

# First line of a run's log that reports a problem, or an empty string
# An operating point of the whole tile starts with 256 undecided bistable
# cells, and ngspice can report a singular matrix at a cell's node before
# gmin stepping recovers it. That warning alone is passed over, because
# compute::figures then requires both analyses to have reached their ends.
proc compute::log_problem {text} {
    foreach line [split $text \n] {
        set rest [regsub -all {Warning: singular matrix:\s+check node \S+} $line {}]
        if {[regexp -nocase {error|failed|warning} $rest] && ![sim::harmless $rest]} {
            return [string trim $line]
        }
    }
    return ""
}
