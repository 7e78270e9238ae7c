# Reducers of the compute benches

namespace eval reduce {}

# Finite number check
# string is double accepts NaN and Inf, which the comparisons with Inf refuse.
proc reduce::finite {value} {
    expr {[string is double -strict $value] && $value > -Inf && $value < Inf}
}

# Value of a SPICE number with its scale suffix
proc reduce::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} \
            $text -> mantissa suffix]} {
        error "reduce::spice_number: [list $text] is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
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

# Correct level of each output for a case, 1 for VDD and 0 for ground
proc reduce::expected {case} {
    set ones [expr {[string index $case 0] + [string index $case 1]}]
    set or [expr {$ones > 0}]
    set and [expr {$ones == 2}]
    return [list OR $or NOR [expr {!$or}] AND $and NAND [expr {!$and}]]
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

# Waveforms of a file that ngspice's wrdata wrote
# Each line holds a scale column and a value column for each vector, in the
# order of names. Returns a dict with scale, the first scale column, and one
# list of values for each name. Every number must be finite, every line
# must hold two numbers for each vector, and the scale must never fall.
proc reduce::table {file names} {
    if {![file isfile $file]} {
        error "reduce::table: no waveform file $file"
    }
    if {[llength $names] == 0} {
        error "reduce::table: no vector names for $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set width [expr {2 * [llength $names]}]
    set scale {}
    set columns [lrepeat [llength $names] {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $width} {
            error "reduce::table: line $number of $file holds [llength $row] numbers for [llength $names] vectors"
        }
        foreach value $row {
            if {![finite $value]} {
                error "reduce::table: [list $value] in $file, line $number, is not a number"
            }
        }
        set x [lindex $row 0]
        if {[llength $scale] && $x < [lindex $scale end]} {
            error "reduce::table: the scale falls at line $number of $file"
        }
        lappend scale $x
        for {set i 0} {$i < [llength $names]} {incr i} {
            lset columns $i end+1 [lindex $row [expr {2 * $i + 1}]]
        }
    }
    if {[llength $scale] < 2} {
        error "reduce::table: $file holds fewer than two points"
    }
    set result [dict create scale $scale]
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}

# Check a waveform's two lists
proc reduce::check_wave {caller xs values} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $values]} {
        error "$caller: a waveform needs at least two points and one value for each"
    }
    foreach value [concat $xs $values] {
        if {![finite $value]} {
            error "$caller: [list $value] in a waveform is not a finite number"
        }
    }
}

# Value of a waveform at x, interpolated between points
# An x outside the waveform's span is an error.
proc reduce::at {xs values x} {
    reduce::check_wave reduce::at $xs $values
    if {![finite $x] || $x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "reduce::at: [list $x] lies outside the waveform from [lindex $xs 0] to [lindex $xs end]"
    }
    set previous_x [lindex $xs 0]
    set previous [lindex $values 0]
    foreach x1 $xs v1 $values {
        if {$x1 >= $x} {
            if {$x1 == $previous_x} {
                return $v1
            }
            return [expr {$previous + ($v1 - $previous) * ($x - $previous_x) / ($x1 - $previous_x)}]
        }
        set previous_x $x1
        set previous $v1
    }
}

# First crossing of a level in one direction at or after from, interpolated
# direction is rise or fall. Returns never when the waveform does not cross.
proc reduce::crossing {xs values level direction {from -Inf}} {
    reduce::check_wave reduce::crossing $xs $values
    if {$direction ni {rise fall}} {
        error "reduce::crossing: direction [list $direction] is not rise or fall"
    }
    if {![finite $level]} {
        error "reduce::crossing: level [list $level] is not a finite number"
    }
    if {$from ne "-Inf" && ![finite $from]} {
        error "reduce::crossing: from [list $from] is not a finite number"
    }
    set previous {}
    foreach x $xs value $values {
        if {$previous ne "" && $x >= $from} {
            lassign $previous x0 v0
            if {($direction eq "rise" && $v0 < $level && $value >= $level)
                    || ($direction eq "fall" && $v0 > $level && $value <= $level)} {
                # Take a crossing in the segment that holds from only past it
                set crossing [expr {$x0 + ($level - $v0) * ($x - $x0) / ($value - $v0)}]
                if {$crossing >= $from} {
                    return $crossing
                }
            }
        }
        set previous [list $x $value]
    }
    return never
}

# Settling time of a waveform into a band around its target
# The waveform settles where it last enters the band, interpolated to the
# band's edge, and stays inside it to the end. One inside from the first
# point settles there. Returns never when the last point lies outside.
proc reduce::settle {xs values target band} {
    reduce::check_wave reduce::settle $xs $values
    if {![finite $target] || ![finite $band] || $band <= 0} {
        error "reduce::settle: target [list $target] and band [list $band] must be finite, the band positive"
    }
    set settled ""
    set previous {}
    foreach x $xs value $values {
        if {abs($value - $target) > $band} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $x
            if {$previous ne ""} {
                # Interpolate to the band's edge
                lassign $previous x0 v0
                set edge [expr {$target + ($v0 > $target ? $band : -$band)}]
                if {$value != $v0} {
                    set settled [expr {$x0 + ($edge - $v0) * ($x - $x0) / ($value - $v0)}]
                }
            }
        }
        set previous [list $x $value]
    }
    if {$settled eq ""} {
        return never
    }
    return $settled
}
