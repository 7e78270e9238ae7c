# Row controller traces

namespace eval trace {
    # Clock and sampling in ps
    variable period_ps 1000
    variable sample_ps 250
    variable guard_ps 50

    # Traced outputs and their widths, in trace line order
    variable fields {PRE_N 1 SL_SEL 8 RWL_IN 16 valid 1}
}

# Ports of a vlnggen header
# Returns {name msb lsb ...} in the header's order, which is the d_cosim pin order.
proc trace::ports {file} {
    if {![file isfile $file]} {
        error "trace::ports: $file is missing, so run make controller first"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set ports {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "/\\**\\*/" $line]} {
            continue
        }
        if {![regexp {^VL_DATA\((\d+),([A-Za-z_][A-Za-z0-9_]*),(\d+),(\d+)\)$} $line -> size name msb lsb]
                || $msb < $lsb} {
            error "trace::ports: $file has a line that is not a port: $line"
        }
        lappend ports $name $msb $lsb
    }
    if {$ports eq ""} {
        error "trace::ports: $file names no port"
    }
    return $ports
}

# Pin names of a port, most significant bit first
# ngspice takes node names in lower case, so the names are lower case too.
proc trace::pins {name msb lsb} {
    set name [string tolower $name]
    if {$msb == 0 && $lsb == 0} {
        return [list $name]
    }
    set pins {}
    for {set bit $msb} {$bit >= $lsb} {incr bit -1} {
        lappend pins ${name}_$bit
    }
    return $pins
}

# Pin names of every port
proc trace::all_pins {ports} {
    set pins {}
    foreach {name msb lsb} $ports {
        lappend pins {*}[pins $name $msb $lsb]
    }
    return $pins
}

# Value of a stimulus word
proc trace::value {text width where} {
    if {[regexp {^0x([0-9a-fA-F]+)$} $text -> digits]} {
        set value [expr {"0x$digits"}]
    } elseif {[regexp {^[0-9]+$} $text]} {
        set value [scan $text %d]
    } else {
        error "$where: value $text is not a decimal or 0x hexadecimal number"
    }
    if {$value >= (1 << $width)} {
        error "$where: value $text does not fit in $width bits"
    }
    return $value
}

# Read a stimulus description
# Lines are "cycles N" once and "time_ps signal value", with # comments.
# Returns a dict with cycles and events, the events sorted by time.
proc trace::read_stimulus {file inputs} {
    variable period_ps
    variable sample_ps
    variable guard_ps
    if {![file isfile $file]} {
        error "trace::read_stimulus: $file is missing"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel

    # Widths of the inputs that a stimulus may set
    set widths {}
    foreach {name msb lsb} $inputs {
        if {$name ne "clk"} {
            dict set widths $name [expr {$msb - $lsb + 1}]
        }
    }

    # Lines
    set cycles ""
    set events {}
    set seen {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$file line $number"
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^cycles\s+(\S+)$} $line -> count]} {
            if {$cycles ne ""} {
                error "$where: cycles is given twice"
            }
            if {![regexp {^[1-9][0-9]*$} $count]} {
                error "$where: cycles $count is not a positive whole number"
            }
            set cycles $count
            continue
        }
        if {![regexp {^(\d+)\s+(\S+)\s+(\S+)$} $line -> time signal text]} {
            error "$where: expected \"time_ps signal value\", not \"$line\""
        }
        set time [scan $time %d]
        if {$signal eq "clk"} {
            error "$where: the clock is drawn by the generator and takes no events"
        }
        if {![dict exists $widths $signal]} {
            error "$where: $signal is not a controller input"
        }
        set value [value $text [dict get $widths $signal] $where]
        if {[dict exists $seen $time,$signal]} {
            error "$where: $signal is set twice at $time ps"
        }
        dict set seen $time,$signal 1
        lappend events [list $time $signal $value $number]
    }
    if {$cycles eq ""} {
        error "trace::read_stimulus: $file gives no cycles line"
    }

    # Times
    # d_source schedules each row 100 ps ahead, so a row at 100 ps or less
    # after the one at 0 would stop the whole source without a message.
    set end_ps [expr {($cycles + 1) * $period_ps}]
    foreach event $events {
        lassign $event time signal value number
        set where "$file line $number"
        if {$time > 0 && $time <= 100} {
            error "$where: an event must be at 0 or later than 100 ps, not at $time ps"
        }
        if {$time >= $end_ps} {
            error "$where: $time ps is not before the end of the run at $end_ps ps"
        }
        set phase [expr {$time % $period_ps}]
        foreach {mark name} [list 0 "rising clock edge" $sample_ps "sample time"] {
            set distance [expr {abs($phase - $mark)}]
            set distance [expr {min($distance, $period_ps - $distance)}]
            if {$time > 0 && $distance < $guard_ps} {
                error "$where: $time ps is closer than $guard_ps ps to a $name"
            }
        }
    }
    set events [lsort -integer -index 0 $events]
    return [dict create cycles $cycles events [lmap event $events {lrange $event 0 2}]]
}

# Every input change in time order, the clock included
# Returns {time {signal value ...} ...}, and the row at 0 sets every input.
proc trace::timeline {stimulus inputs} {
    variable period_ps
    set cycles [dict get $stimulus cycles]
    set rows {}
    foreach {name msb lsb} $inputs {
        dict set rows 0 $name 0
    }
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        set rise [expr {$cycle * $period_ps}]
        dict set rows $rise clk 1
        dict set rows [expr {$rise + $period_ps / 2}] clk 0
    }
    foreach event [dict get $stimulus events] {
        lassign $event time signal value
        dict set rows $time $signal $value
    }
    set timeline {}
    foreach time [lsort -integer [dict keys $rows]] {
        lappend timeline $time [dict get $rows $time]
    }
    return $timeline
}

# Icarus include with the stimulus
proc trace::verilog_events {timeline inputs cycles source} {
    variable period_ps
    variable sample_ps
    set widths {}
    foreach {name msb lsb} $inputs {
        dict set widths $name [expr {$msb - $lsb + 1}]
    }
    set lines [list "// Generated by rtl/stimulus.tcl from $source"]
    lappend lines "" \
        "localparam integer CYCLES = $cycles;" \
        "localparam integer PERIOD_PS = $period_ps;" \
        "localparam integer SAMPLE_PS = $sample_ps;" \
        "" "initial begin"
    set now 0
    foreach {time changes} $timeline {
        if {$time > $now} {
            lappend lines "    #[expr {$time - $now}];"
            set now $time
        }
        dict for {name value} $changes {
            lappend lines "    $name = [dict get $widths $name]'d$value;"
        }
    }
    lappend lines "end"
    return [join $lines \n]\n
}

# d_source rows with the stimulus, one column per input pin
proc trace::source_rows {timeline inputs source} {
    set state {}
    set lines [list "* Generated by rtl/stimulus.tcl from $source"]
    foreach {time changes} $timeline {
        set state [dict merge $state $changes]
        set row [list [expr {$time == 0 ? "0" : "${time}p"}]]
        foreach {name msb lsb} $inputs {
            set value [dict get $state $name]
            for {set bit $msb} {$bit >= $lsb} {incr bit -1} {
                lappend row [expr {($value >> ($bit - $lsb)) & 1}]s
            }
        }
        lappend lines [join $row]
    }
    return [join $lines \n]\n
}

# Nodes that the VCD holds, the clock and then each traced bit
proc trace::vcd_nodes {outputs} {
    variable fields
    set nodes [list clk]
    foreach {field width} $fields {
        set found 0
        foreach {name msb lsb} $outputs {
            if {$name eq $field} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "trace::vcd_nodes: the controller has no output $field"
        }
        if {$msb - $lsb + 1 != $width} {
            error "trace::vcd_nodes: $field is [expr {$msb - $lsb + 1}] bits wide, not $width"
        }
        lappend nodes {*}[pins $field $msb $lsb]
    }
    return $nodes
}

# ngspice deck with the d_cosim controller and the d_source stimulus
# d_cosim delays its outputs by 1 ns unless told otherwise, which is a whole
# clock, so the deck sets 10 ps. eprvcd takes its time unit from the tran
# step, and a step of 1 ns gives ps.
proc trace::deck {inputs outputs library cycles source} {
    variable period_ps
    set end_ps [expr {($cycles + 1) * $period_ps}]
    set lines [list "* Generated by rtl/stimulus.tcl from $source"]
    lappend lines \
        "vdummy dummy 0 dc 0" \
        "rdummy dummy 0 1k" \
        "" \
        "* Stimulus" \
        "astimulus \[[join [all_pins $inputs]]\] stimulus" \
        ".model stimulus d_source input_file=\"controller_source.txt\"" \
        "" \
        "* Controller" \
        "acontroller \[[join [all_pins $inputs]]\]" \
        "+ \[[join [all_pins $outputs]]\] controller" \
        ".model controller d_cosim simulation=\"$library\" delay=10p" \
        "" \
        ".control" \
        "tran 1n ${end_ps}p" \
        "eprvcd [join [vcd_nodes $outputs]] > controller.vcd" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# Log lines of an ngspice run that report a problem
# d_source and d_cosim report a bad file or port count as a message, and
# ngspice still exits with status 0.
proc trace::log_problems {file} {
    if {![file isfile $file]} {
        error "trace::log_problems: $file is missing"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set problems {}
    foreach line [split $text \n] {
        if {[regexp -nocase {error|warning|mismatched|cannot|Message:} $line]
                && ![string match "*Note: No compatibility mode selected!*" $line]} {
            lappend problems [string trim $line]
        }
    }
    return $problems
}

# Read a trace
# Returns {cycle PRE_N SL_SEL RWL_IN valid} per cycle, cycles counted from 1.
proc trace::read_trace {file} {
    variable fields
    if {![file isfile $file]} {
        error "trace::read_trace: $file is missing"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set pattern "^(\\d+)"
    foreach {field width} $fields {
        append pattern " (\[01\]{$width})"
    }
    append pattern "$"
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set match [regexp -inline $pattern $line]
        if {$match eq ""} {
            error "trace::read_trace: $file line $number is not\
                   \"cycle [dict keys $fields]\" in 0 and 1: $line"
        }
        set record [lrange $match 1 end]
        set cycle [scan [lindex $record 0] %d]
        if {$cycle != [llength $records] + 1} {
            error "trace::read_trace: $file line $number has cycle $cycle,\
                   not [expr {[llength $records] + 1}]"
        }
        lappend records [lreplace $record 0 0 $cycle]
    }
    if {$records eq ""} {
        error "trace::read_trace: $file holds no cycle"
    }
    return $records
}

# Compare two traces cycle by cycle
# Returns a dict with cycles, differ and one line per differing cycle.
proc trace::compare {first_file second_file} {
    variable fields
    set first [read_trace $first_file]
    set second [read_trace $second_file]
    if {[llength $first] != [llength $second]} {
        error "trace::compare: $first_file has [llength $first] cycles and\
               $second_file has [llength $second]"
    }
    set names [list [file tail $first_file] [file tail $second_file]]
    set lines {}
    foreach one $first other $second {
        set differences {}
        foreach {field width} $fields a [lrange $one 1 end] b [lrange $other 1 end] {
            if {$a ne $b} {
                lappend differences "$field $a in [lindex $names 0] and $b in [lindex $names 1]"
            }
        }
        if {$differences ne ""} {
            lappend lines "cycle [lindex $one 0] differs: [join $differences {, }]"
        }
    }
    return [dict create cycles [llength $first] differ [llength $lines] lines $lines]
}

# Femtoseconds of a VCD time unit
proc trace::unit_fs {number unit} {
    set units {s 1000000000000000 ms 1000000000000 us 1000000000 ns 1000000 ps 1000 fs 1}
    if {$number ni {1 10 100} || ![dict exists $units $unit]} {
        error "timescale $number $unit is not a VCD time unit"
    }
    expr {$number * [dict get $units $unit]}
}

# Read a VCD of single-bit nodes, as eprvcd writes it
# Returns a dict with unit_fs, end (the last time stamp) and changes, which
# holds per node name a list of {time value} in time order. A change before
# any time stamp is at time 0.
proc trace::read_vcd {file} {
    if {![file isfile $file]} {
        error "trace::read_vcd: $file is missing"
    }
    set channel [open $file]
    set tokens [regexp -all -inline {\S+} [read $channel]]
    close $channel

    # Header sections up to $enddefinitions
    set unit_fs ""
    set names {}
    set changes {}
    set index 0
    set count [llength $tokens]
    set defined 0
    while {$index < $count && !$defined} {
        set token [lindex $tokens $index]
        set close [lsearch -exact -start $index $tokens {$end}]
        if {![string match {$*} $token] || $close < 0} {
            error "trace::read_vcd: $file has [list $token] where a header section belongs"
        }
        set body [lrange $tokens [expr {$index + 1}] [expr {$close - 1}]]
        switch -- $token {
            {$timescale} {
                if {[llength $body] == 1 && [regexp {^(\d+)([a-z]+)$} [lindex $body 0] -> number unit]} {
                    set body [list $number $unit]
                }
                if {[llength $body] != 2} {
                    error "trace::read_vcd: $file has a timescale that is not a number and a unit"
                }
                if {[catch {unit_fs {*}$body} unit_fs]} {
                    error "trace::read_vcd: $file: $unit_fs"
                }
            }
            {$var} {
                lassign $body type size id name
                if {[llength $body] != 4 || $type ni {wire reg} || $size != 1} {
                    error "trace::read_vcd: $file has a variable that is not a single-bit wire: $body"
                }
                set name [string tolower $name]
                if {[dict exists $names $id] || [dict exists $changes $name]} {
                    error "trace::read_vcd: $file declares $name or its code $id twice"
                }
                dict set names $id $name
                dict set changes $name {}
            }
            {$enddefinitions} {
                set defined 1
            }
        }
        set index [expr {$close + 1}]
    }
    if {!$defined} {
        error "trace::read_vcd: $file has no \$enddefinitions"
    }
    if {$unit_fs eq ""} {
        error "trace::read_vcd: $file gives no timescale"
    }
    if {$names eq ""} {
        error "trace::read_vcd: $file declares no variable"
    }

    # Time stamps and value changes
    set time 0
    set end 0
    for {} {$index < $count} {incr index} {
        set token [lindex $tokens $index]
        if {$token in {$dumpvars $dumpall $dumpon $dumpoff $end}} {
            continue
        }
        if {[regexp {^#(\d+)$} $token -> stamp]} {
            if {$stamp < $time} {
                error "trace::read_vcd: $file goes back in time from $time to $stamp"
            }
            set time $stamp
            set end $stamp
            continue
        }
        if {![regexp {^([01xXzZ])(.+)$} $token -> value id]} {
            error "trace::read_vcd: $file has [list $token] where a single-bit change belongs"
        }
        if {![dict exists $names $id]} {
            error "trace::read_vcd: $file changes the undeclared code $id"
        }
        dict lappend changes [dict get $names $id] [list $time [string tolower $value]]
    }
    return [dict create unit_fs $unit_fs end $end changes $changes]
}

# Value of a node at a time in ps
# A change at exactly that time is taken, so the value is the one after
# every change up to and including the time.
proc trace::sample {vcd node time_ps} {
    set changes [dict get $vcd changes]
    if {![dict exists $changes $node]} {
        error "trace::sample: the VCD holds no node $node"
    }
    set limit [expr {$time_ps * 1000}]
    set end_fs [expr {[dict get $vcd end] * [dict get $vcd unit_fs]}]
    if {$limit > $end_fs} {
        error "trace::sample: the VCD ends at [expr {$end_fs / 1000.0}] ps, before $time_ps ps"
    }
    set value ""
    foreach change [dict get $changes $node] {
        lassign $change stamp state
        if {$stamp * [dict get $vcd unit_fs] > $limit} {
            break
        }
        set value $state
    }
    if {$value eq ""} {
        error "trace::sample: $node has no value at $time_ps ps"
    }
    return $value
}

# Trace records sampled from a VCD, one per clock cycle
proc trace::vcd_trace {vcd cycles} {
    variable period_ps
    variable sample_ps
    variable fields
    set records {}
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        set time_ps [expr {$cycle * $period_ps + $sample_ps}]
        set record [list $cycle]
        foreach {field width} $fields {
            set word ""
            foreach pin [pins $field [expr {$width - 1}] 0] {
                set value [sample $vcd $pin $time_ps]
                if {$value ni {0 1}} {
                    error "trace::vcd_trace: $pin is $value at $time_ps ps, in cycle $cycle"
                }
                append word $value
            }
            lappend record $word
        }
        lappend records $record
    }
    return $records
}
