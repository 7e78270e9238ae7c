# Compute bench against the sizing study

namespace eval bench_check {}

# Bounds of the comparison
# The study models the periphery from the schematic and the tile's wiring
# by lumped capacitors, so its figures differ by this much at most. The
# bounds are far tighter than a factor of two, a swapped trip or a swapped
# output would give.
proc bench_check::bounds {} {
    return {
        level_mv 40
        trip_mv 15
        latest_pct 15
    }
}

# Read the column table that the compute bench writes
# Returns a dict by column of case, level_mv, trip_high_mv, trip_low_mv and
# the settling times OR, NOR, AND and NAND in ns. A missing file, a line of
# the wrong width, a value that is not a number (never for a time or trip
# is kept) or no column is an error.
proc bench_check::read_columns {file} {
    if {![file isfile $file]} {
        error "bench_check::read_columns: no column table $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set columns {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 9} {
            error "bench_check::read_columns: line $number of $file holds [llength $words] words, not 9"
        }
        lassign $words c case level high low or nor and nand
        if {![string is integer -strict $c] || $case ni {00 01 10 11}} {
            error "bench_check::read_columns: line $number of $file does not start with a column and a case"
        }
        foreach value [list $level $high $low $or $nor $and $nand] {
            if {$value ne "never" && ![reduce::finite $value]} {
                error "bench_check::read_columns: [list $value] on line $number of $file is not a number"
            }
        }
        if {![reduce::finite $level]} {
            error "bench_check::read_columns: the level on line $number of $file is not a number"
        }
        dict set columns $c [dict create case $case level_mv $level trip_high_mv $high trip_low_mv $low \
            OR $or NOR $nor AND $and NAND $nand]
    }
    if {![dict size $columns]} {
        error "bench_check::read_columns: $file holds no column"
    }
    return $columns
}

# Study figures by column in the form of the bench's table
proc bench_check::study_columns {result sizes} {
    set values [dict get $result values]
    set columns {}
    foreach c [column::full_columns $sizes] {
        dict set columns $c [dict create case [column::case_of $c] \
            level_mv [expr {1000 * [dict get $values level_$c]}] \
            trip_high_mv [expr {1000 * [dict get $values trip_high_$c]}] \
            trip_low_mv [expr {1000 * [dict get $values trip_low_$c]}]]
    }
    foreach entry [dict get $result settle] {
        lassign $entry label output time
        set c [lindex [split $label /] end]
        if {[dict exists $columns $c]} {
            dict set columns $c $output $time
        }
    }
    return $columns
}

# Mean of a figure over the columns of one case
proc bench_check::mean {columns case key} {
    set sum 0.0
    set count 0
    dict for {c record} $columns {
        if {[dict get $record case] eq $case} {
            set value [dict get $record $key]
            if {$value eq "never"} {
                error "bench_check::mean: $key of column $c is never"
            }
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {!$count} {
        error "bench_check::mean: no column holds case $case"
    }
    return [expr {$sum / $count}]
}

# Latest settling time over every column and output, with its output
# An output that never settled is an error, because then the two runs
# cannot be compared by time.
proc bench_check::latest {columns} {
    set entries {}
    dict for {c record} $columns {
        foreach output {OR NOR AND NAND} {
            if {![dict exists $record $output]} {
                continue
            }
            if {[dict get $record $output] eq "never"} {
                error "bench_check::latest: $output of column $c never settles"
            }
            lappend entries [list $c/[dict get $record case] $output [dict get $record $output]]
        }
    }
    return [reduce::window $entries 0]
}

# Table rows of the comparison
# Each row is {figure study bench difference bound}. A difference past its
# bound is an error that names the figure. The latest outputs are compared
# by time only, because AND and NAND of case 11 settle within a few ps of
# each other and either can come last.
proc bench_check::compare {study bench} {
    set bounds [bench_check::bounds]
    set rows {}
    foreach {label case key bound} {
        "Case 01 level (mV)" 01 level_mv level_mv
        "Case 11 level (mV)" 11 level_mv level_mv
        "High trip (mV)" 11 trip_high_mv trip_mv
        "Low trip (mV)" 11 trip_low_mv trip_mv
    } {
        set s [bench_check::mean $study $case $key]
        set b [bench_check::mean $bench $case $key]
        set limit [dict get $bounds $bound]
        set difference [expr {$b - $s}]
        if {abs($difference) > $limit} {
            error "bench_check::compare: $label differs by [format %.1f $difference] mV, more than $limit mV"
        }
        lappend rows [list $label [format %.1f $s] [format %.1f $b] [format %+.1f $difference] "$limit mV"]
    }
    lassign [bench_check::latest $study] s s_label s_output
    lassign [bench_check::latest $bench] b b_label b_output
    set limit [dict get $bounds latest_pct]
    set percent [expr {100.0 * ($b - $s) / $s}]
    if {abs($percent) > $limit} {
        error "bench_check::compare: the latest output differs by [format %.1f $percent]%, more than $limit%"
    }
    lappend rows [list "Latest output (ns)" "[format %.3f $s] ($s_output)" "[format %.3f $b] ($b_output)" \
        [format %+.1f%% $percent] "$limit%"]
    return $rows
}
