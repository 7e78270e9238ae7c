# Idle stress of the sizing study

namespace eval idle {}

# A SPICE value with an optional scale letter, as a number
proc idle::number {value} {
    if {![regexp {^([0-9.eE+-]+)([fpnum]?)$} $value -> mantissa unit]
            || ![string is double -strict $mantissa]} {
        error "idle::number: [list $value] is not a number"
    }
    return [expr {$mantissa * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $unit]}]
}

# Extracted bitcell with MN5 and MN6 at new widths in um
# MN5 and MN6 are found by their connections, as in column::read_stack. Each
# changed device gets its width, its drain and source areas scaled by the
# width ratio, and 2 x the width change added to its drain and source
# perimeters. An empty width keeps the drawn one. Every other line is kept.
proc idle::resize {text mn5_w mn6_w} {
    set lines [split [string map {"\n+" " "} $text] \n]

    # Find MN5 and MN6 by their connections
    set found {mn5 {} mn6 {}}
    set index 0
    foreach line $lines {
        set trimmed [string trim $line]
        if {[string match -nocase x* $trimmed]} {
            if {![regexp -nocase {^x\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)((\s+\S+=\S+)+)$} \
                    $trimmed -> drain gate source body model parameters]} {
                error "idle::resize: garbled device line '$trimmed'"
            }
            set terminals [list $drain $source]
            if {$model eq "sg13_lv_nmos"} {
                if {$gate eq "RWL" && "RBL" in $terminals} {
                    dict lappend found mn6 $index
                }
                if {"SL" in $terminals && $gate ni {RWL WWL}} {
                    dict lappend found mn5 $index
                }
            }
        }
        incr index
    }
    foreach {device width} [list mn5 $mn5_w mn6 $mn6_w] {
        set count [llength [dict get $found $device]]
        if {$count == 0} {
            error "idle::resize: the netlist has no [string toupper $device]"
        }
        if {$count > 1} {
            error "idle::resize: $count devices of the netlist connect as [string toupper $device]"
        }
        if {$width eq ""} {
            continue
        }
        if {![string is double -strict $width] || $width <= 0} {
            error "idle::resize: the width of [string toupper $device] must be a positive number of um, not $width"
        }
        set index [dict get $found $device]
        lset lines $index [idle::resize_line [lindex $lines $index] $width [string toupper $device]]
    }
    return [join $lines \n]
}

# One device line at a new width in um
proc idle::resize_line {line width name} {
    set words [regexp -all -inline {\S+} $line]
    set values {}
    foreach word [lrange $words 6 end] {
        lassign [split $word =] key value
        dict set values [string tolower $key] $value
    }
    foreach key {w ad as pd ps} {
        if {![dict exists $values $key]} {
            error "idle::resize: $name has no $key to replace in '$line'"
        }
        if {[catch {idle::number [dict get $values $key]} number] || $number <= 0} {
            error "idle::resize: $name has a $key it cannot replace in '$line'"
        }
        dict set values $key $number
    }
    set old [expr {[dict get $values w] * 1e6}]
    set ratio [expr {$width / $old}]
    set change [expr {$width - $old}]
    set new {}
    foreach word [lrange $words 6 end] {
        lassign [split $word =] key
        switch -- [string tolower $key] {
            w {set word "$key=[format %.6g $width]u"}
            ad - as {set word "$key=[format %.6g [expr {[dict get $values [string tolower $key]] * 1e12 * $ratio}]]p"}
            pd - ps {set word "$key=[format %.6g [expr {[dict get $values [string tolower $key]] * 1e6 + 2 * $change}]]u"}
        }
        lappend new $word
    }
    return [join [concat [lrange $words 0 5] $new]]
}

# Gate stress of MN5 in mV from its gate, SL and read node levels in mV
# The lower of SL and the read node is MN5's source.
proc idle::vgs {q sl rn} {
    return [expr {$q - min($sl, $rn)}]
}

# Worst gate stress of the probe column's cells
# The figures are q_mv_R, sl_mv_R and rn_mv_R of each row R. Returns
# {vgs_mv row q_mv sl_mv rn_mv} of the cell with the largest stress, the
# first row on a tie.
proc idle::worst {values rows} {
    if {![string is integer -strict $rows] || $rows < 1} {
        error "idle::worst: rows must be a whole number of at least 1, not $rows"
    }
    set worst {}
    for {set r 0} {$r < $rows} {incr r} {
        set levels {}
        foreach name {q sl rn} {
            set key ${name}_mv_$r
            if {![dict exists $values $key]} {
                error "idle::worst: no figure $key"
            }
            set value [dict get $values $key]
            if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
                error "idle::worst: $key is not a number: [list $value]"
            }
            lappend levels $value
        }
        set vgs [idle::vgs {*}$levels]
        if {$worst eq "" || $vgs > [lindex $worst 0]} {
            set worst [list $vgs $r {*}$levels]
        }
    }
    return $worst
}

# Drawn area in um2 from the bbox line that layout/build.tcl prints
proc idle::bbox_area {text} {
    set lines [regexp -all -inline -line {^build\.tcl: wrote .* bbox .*$} $text]
    if {[llength $lines] == 0} {
        error "idle::bbox_area: no bbox line"
    }
    if {[llength $lines] > 1} {
        error "idle::bbox_area: [llength $lines] bbox lines"
    }
    set line [lindex $lines 0]
    regexp {bbox(.*)$} $line -> rest
    set box [regexp -all -inline {\S+} $rest]
    if {[llength $box] != 4} {
        error "idle::bbox_area: garbled bbox line '$line'"
    }
    foreach value $box {
        if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
            error "idle::bbox_area: garbled bbox line '$line'"
        }
    }
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "idle::bbox_area: the bbox in '$line' is empty"
    }
    return [expr {($x2 - $x1) * ($y2 - $y1)}]
}

# Remedy of least cost among those that meet the bound at every corner
# Each candidate is {name worst_vgs_mv area_um2 energy_fj}. The cell's area
# ranks first, because it counts against the area row, and the extra energy
# per operation second. Returns the name, or an empty string if none meets.
proc idle::choose {candidates bound} {
    set meeting {}
    foreach candidate $candidates {
        if {[catch {llength $candidate} size] || $size != 4} {
            error "idle::choose: candidate [list $candidate] is not four elements"
        }
        lassign $candidate name worst area energy
        foreach value [list $worst $area $energy] {
            if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
                error "idle::choose: candidate $name has a value that is not a number: [list $value]"
            }
        }
        if {$worst <= $bound} {
            lappend meeting $candidate
        }
    }
    if {[llength $meeting] == 0} {
        return ""
    }
    return [lindex [lsort -real -index 2 [lsort -real -index 3 $meeting]] 0 0]
}
