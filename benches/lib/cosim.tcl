# Row controller driving a tile through d_cosim

namespace eval cosim {}

# Clock, stimulus, step, end and data of the operation
# The clock rises at half past each clock, so edge k falls at (k + 0.5)
# clocks. Edge 0 is in reset, edge 1 is idle, start is taken at edge 2,
# SL low lasts until edge 3, and with DONE back through the controller's
# two flip-flops the sample falls at edge 6 and the restore at edge 7.
# delay_ps is the controller's clock-to-output delay in d_cosim, whose
# default of 1 ns would shift every output by a clock. Each entry of cases
# is the stored value of rows a and b in one column, column 0 first.
proc cosim::defaults {} {
    return {
        clock_ns 1.0
        clock_edge_ps 20
        bridge_edge_ps 50
        delay_ps 20
        step_ps 10
        end_clocks 8
        a 14
        b 15
        cases {00 01 10 11 11 10 01 00 01 11 00 10 11 01 10 11}
    }
}

# Digital node of one bit of a controller port, and the port's expected width
# The analog node that a bridge joins to it has the same name without d_.
# The addresses a and b are tied to the constant nodes d_one and d_zero.
proc cosim::binding {tile direction port} {
    set rows [dict get $tile rows]
    set columns [dict get $tile columns]
    set inputs [dict create clk {clk 1} rst_n {rst_n 1} start {start 1} done {done 1} \
        a {a address} b {b address} \
        sense_or [list or $columns] sense_nor [list nor $columns] \
        sense_and [list and $columns] sense_nand [list nand $columns]]
    set outputs [dict create PRE_N {pre_n 1} SL_SEL [list sl_sel [expr {$rows / 2}]] \
        RWL_IN [list rwl_in $rows] valid {valid 1} busy {busy 1} timeout {timeout 1} \
        result_or [list result_or $columns] result_nor [list result_nor $columns] \
        result_and [list result_and $columns] result_nand [list result_nand $columns]]
    set table [expr {$direction eq "in" ? $inputs : $outputs}]
    if {![dict exists $table $port]} {
        error "the controller has the unknown $direction port $port"
    }
    return [dict get $table $port]
}

# Digital nodes of the controller's ports, most significant bit first
# d_cosim takes a vector's bits from its msb down to its lsb, one node each.
proc cosim::nodes {tile settings direction ports} {
    set nodes {}
    set names {}
    foreach {name msb lsb} $ports {
        lassign [cosim::binding $tile $direction $name] base width
        lappend names $name
        set size [expr {$msb - $lsb + 1}]
        if {$width eq "address"} {
            set value [dict get $settings $name]
            if {$value < 0 || $value >= (1 << $size)} {
                error "the address $name = $value does not fit the controller's $size bits"
            }
            for {set bit $msb} {$bit >= $lsb} {incr bit -1} {
                lappend nodes [expr {($value >> ($bit - $lsb)) & 1 ? "d_one" : "d_zero"}]
            }
            continue
        }
        if {$size != $width} {
            error "the controller's $name has $size bits, and the tile needs $width"
        }
        if {$width == 1} {
            lappend nodes d_$base
            continue
        }
        for {set bit $msb} {$bit >= $lsb} {incr bit -1} {
            lappend nodes d_${base}_[expr {$bit - $lsb}]
        }
    }

    # Every port that the tile needs must be there
    foreach name [expr {$direction eq "in"
            ? {clk rst_n start a b done sense_or sense_nor sense_and sense_nand}
            : {PRE_N SL_SEL RWL_IN valid busy timeout result_or result_nor result_and result_nand}}] {
        if {$name ni $names} {
            error "the controller has no $direction port $name"
        }
    }
    return $nodes
}

# Expected words of the stored cases, bit c for column c
# Returns a dict of a, b, or, nor, and, nand.
proc cosim::expected {cases} {
    set words [dict create a 0 b 0 or 0 nor 0 and 0 nand 0]
    set column 0
    foreach case $cases {
        if {![regexp {^[01][01]$} $case]} {
            error "the case [list $case] of column $column is not two bits"
        }
        set a [string index $case 0]
        set b [string index $case 1]
        foreach {name bit} [list a $a b $b or [expr {$a | $b}] nor [expr {!($a | $b)}] \
                and [expr {$a & $b}] nand [expr {!($a & $b)}]] {
            dict set words $name [expr {[dict get $words $name] | ($bit << $column)}]
        }
        incr column
    }
    return $words
}

# Word as bits, the highest column first
proc cosim::bits {word columns} {
    set text ""
    for {set c [expr {$columns - 1}]} {$c >= 0} {incr c -1} {
        append text [expr {($word >> $c) & 1}]
    }
    return $text
}

# Piecewise-linear source from a start level and a list of {clock level} edges
proc cosim::pwl {settings vdd start edges} {
    dict with settings {}
    set level [expr {$start ? $vdd : 0}]
    set points [list 0 $level]
    foreach edge $edges {
        lassign $edge clock value
        set at [expr {round($clock * $clock_ns * 1000)}]
        lappend points ${at}p $level
        set level [expr {$value ? $vdd : 0}]
        lappend points [expr {$at + $clock_edge_ps}]p $level
    }
    return "pwl([join $points])"
}

# Bridge instance line, its nodes wrapped sixteen to a line
proc cosim::bridge {name from to model} {
    set lines [list "$name \["]
    foreach group [list $from $to] close [list "\]" "\] $model"] {
        for {set i 0} {$i < [llength $group]} {incr i 16} {
            lappend lines "+ [join [lrange $group $i [expr {$i + 15}]]]"
        }
        lappend lines "+ $close"
        if {$close eq "\]"} {
            lappend lines "+ \["
        }
    }
    return $lines
}

# Deck of one operation of the controller on a split-SL tile
# The controller's library and its two port headers come from one vlnggen
# build. Rows a and b hold the cases, and every other row holds zeros.
# After the transient the deck prints whether valid and timeout rose and
# the four result words at the end, which the controller holds from valid
# on until the next start.
proc cosim::deck {tile corner library inputs outputs {settings {}}} {
    set settings [dict merge [cosim::defaults] $settings]
    dict with settings {}
    if {[dict get $tile variant] ne "sl"} {
        error "the d_cosim deck drives a split-SL tile, not [dict get $tile name]"
    }
    if {![file isfile $library]} {
        error "no controller library $library"
    }
    set vdd [dict get $corner vdd]
    set rows [dict get $tile rows]
    set columns [dict get $tile columns]
    if {[llength $cases] != $columns} {
        error "[llength $cases] cases for the [dict get $tile name]'s $columns columns"
    }
    foreach row [list $a $b] {
        if {$row < 0 || $row >= $rows} {
            error "row $row is not in the tile"
        }
    }
    set in_nodes [cosim::nodes $tile $settings in $inputs]
    set out_nodes [cosim::nodes $tile $settings out $outputs]
    set name [dict get $tile name]
    set lines [list "Row controller in d_cosim on $name at [dict get $corner name]" \
        [sim::header $corner] {*}[tile_deck::includes $tile] [tile_deck::instance $tile]]

    # Supplies and the controller's stimuli
    lappend lines "vdd vdd 0 dc {vsupply}" "vss vss 0 dc 0" \
        "vone one 0 dc {vsupply}" "vzero zero 0 dc 0"
    set period [expr {round($clock_ns * 1000)}]
    set high [expr {$period / 2 - $clock_edge_ps}]
    lappend lines "vclk clk 0 pulse(0 $vdd [expr {$period / 2}]p ${clock_edge_ps}p ${clock_edge_ps}p ${high}p ${period}p)" \
        "vrst rst_n 0 [cosim::pwl $settings $vdd 0 {{1 1}}]" \
        "vstart start 0 [cosim::pwl $settings $vdd 0 {{1.8 1} {2.8 0}}]"

    # Bridges at half the supply
    # adc_bridge delays by 1 ns unless told, which would move every edge
    # by a clock, so its delays are set to 1 ps.
    set half [expr {$vdd / 2.0}]
    lappend lines ".model adc adc_bridge(in_low=$half in_high=$half rise_delay=1p fall_delay=1p)" \
        ".model dac dac_bridge(out_low=0 out_high=$vdd out_undef=$half t_rise=${bridge_edge_ps}p t_fall=${bridge_edge_ps}p)" \
        ".model controller d_cosim(simulation=\"[file normalize $library]\" delay=${delay_ps}p)"
    set digital_in {d_one d_zero}
    foreach node $in_nodes {
        if {$node ni $digital_in} {
            lappend digital_in $node
        }
    }
    set analog_in [lmap node $digital_in {string range $node 2 end}]
    lappend lines {*}[cosim::bridge aadc $analog_in $digital_in adc]
    lappend lines {*}[cosim::bridge adac $out_nodes [lmap node $out_nodes {string range $node 2 end}] dac]
    lappend lines {*}[cosim::bridge actl $in_nodes $out_nodes controller]

    # Stored data, zeros outside rows a and b, held by bench switches
    # through the operating point and released within the first clock edge
    set cells {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set case [lindex $cases $c]
            set value [expr {$r == $a ? [string index $case 0] : $r == $b ? [string index $case 1] : 0}]
            lappend cells [list $r $c $value]
        }
    }
    lappend lines {*}[tile_deck::hold $tile $cells $vdd $clock_edge_ps]

    # Transient and the registered words at its end
    # The saved waveforms also go to cosim.raw, for a look at the read's timing.
    set end [expr {round($end_clocks * $clock_ns * 1000)}]
    set saved [list valid timeout done [tile_deck::net $tile rbl_rep] \
        [tile_deck::net $tile rwl_$a] [tile_deck::net $tile rwl_$b] rwl_in_$a]
    foreach word {or nor and nand} {
        for {set c 0} {$c < $columns} {incr c} {
            lappend saved result_${word}_$c
        }
    }
    lappend lines .control "save [join $saved]" "tran ${step_ps}p ${end}p" \
        "let last = length(time) - 1" \
        "let valid_rose = vecmax(v(valid)) gt $half" "print valid_rose" \
        "let timeout_rose = vecmax(v(timeout)) gt $half" "print timeout_rose"
    foreach word {or nor and nand} {
        lappend lines "let word_$word = 0"
        for {set c 0} {$c < $columns} {incr c} {
            lappend lines "let word_$word = word_$word + [expr {1 << $c}] * (v(result_${word}_$c)\[last\] gt $half)"
        }
        lappend lines "print word_$word"
    }
    lappend lines "write cosim.raw [join $saved]" .endc .end
    return [join $lines \n]
}

# Figures of a log: valid and timeout as 0 or 1, and the four words
# Each must be printed exactly once, as a number, a word as a whole number
# of at most columns bits.
proc cosim::read_log {text columns} {
    set figures {}
    foreach name {valid_rose timeout_rose word_or word_nor word_and word_nand} {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "the log gives $name [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![reduce::finite $value] || $value != round($value)} {
            error "the log's $name is not a whole number: [list $value]"
        }
        set value [expr {round($value)}]
        set limit [expr {[string match word_* $name] ? (1 << $columns) - 1 : 1}]
        if {$value < 0 || $value > $limit} {
            error "the log's $name of $value is outside 0 to $limit"
        }
        dict set figures $name $value
    }
    return $figures
}

# Errors of a read against the expected words
# One error for each result bit that differs, one if valid never rose and
# one if timeout rose.
proc cosim::count {figures expected columns} {
    set errors 0
    foreach word {or nor and nand} {
        set differ [expr {[dict get $figures word_$word] ^ [dict get $expected $word]}]
        for {set c 0} {$c < $columns} {incr c} {
            incr errors [expr {($differ >> $c) & 1}]
        }
    }
    if {![dict get $figures valid_rose]} {
        incr errors
    }
    if {[dict get $figures timeout_rose]} {
        incr errors
    }
    return $errors
}

# Check a finished run, read its figures and count its errors
# A missing log, a non-zero exit status of ngspice, an error or warning in
# the log, and a log that read_log cannot read are errors. Returns the
# figures with errors added.
proc cosim::finish {log status message expected columns} {
    set text [sim::checked_log $log $status $message]
    set figures [cosim::read_log $text $columns]
    dict set figures errors [cosim::count $figures $expected $columns]
    return $figures
}
