# Batch ngspice runs of the sizing study

namespace eval sim {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Corners of the locked specification, as a list of dicts
# Each dict has name, process, vdd and temp, read from the limits file
proc sim::corners {} {
    variable root
    set file [file join $root signoff compute_array.limits.toml]
    set channel [open $file]
    set text [read $channel]
    close $channel
    set corners {}
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        set end [string first {[[} $rest]
        if {$end >= 0} {
            set rest [string range $rest 0 [expr {$end - 1}]]
        }
        set corner {}
        foreach key {name process vdd temp} {
            if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?\\s*$" $rest -> value]} {
                error "sim::corners: a corner in $file has no $key"
            }
            dict set corner $key $value
        }
        lappend corners $corner
    }
    if {[llength $corners] == 0} {
        error "sim::corners: $file holds no corner"
    }
    return $corners
}

# One corner by name, from the locked list or the two crossings run outside CI
proc sim::corner {name} {
    set crossings {
        {name ss_cold process ss vdd 1.08 temp -40}
        {name ff_hot_low process ff vdd 1.08 temp 125}
    }
    foreach corner [concat [sim::corners] $crossings] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "sim::corner: no corner named $name"
}

# Model, temperature and supply lines of a deck at a corner
# With mismatch the kit's mismatch library of the same process is taken
proc sim::header {corner {mismatch 0}} {
    set library mos_[dict get $corner process]
    if {$mismatch} {
        append library _mismatch
    }
    return [join [list \
        ".lib cornerMOSlv.lib $library" \
        ".temp [dict get $corner temp]" \
        ".param vsupply=[dict get $corner vdd]"] \n]
}

# Write a deck with its seed and the kit's .spiceinit into a run folder
# The seed goes into the deck as .option seed after the title line, because
# ngspice draws the kit's agauss mismatch from it while it reads the deck; a
# rndseed set in .spiceinit leaves those draws to the process.
proc sim::prepare {folder name deck seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "sim::prepare: the seed must be a whole number of at least 1, not $seed"
    }
    set newline [string first \n $deck]
    if {$newline < 0} {
        error "sim::prepare: the deck of $name has no line after its title"
    }
    set deck "[string range $deck 0 $newline].option seed=$seed\n[string range $deck [expr {$newline + 1}] end]"
    file mkdir $folder
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists $spiceinit]} {
        error "sim::run: the kit's $spiceinit is missing"
    }
    set channel [open $spiceinit]
    set init [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel $init
    puts $channel "set num_threads=1"
    close $channel
    set channel [open [file join $folder $name.sp] w]
    puts $channel $deck
    close $channel
}

# Check the log of a finished run and read its figures
proc sim::finish {folder name required status message} {
    set log [file join $folder $name.log]
    if {![file exists $log]} {
        error "sim::run: ngspice wrote no log for $folder/$name.sp: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        error "sim::run: ngspice failed on $folder/$name.sp: [sim::first_problem $text $message]"
    }
    set problem [sim::first_problem $text {}]
    if {$problem ne ""} {
        error "sim::run: $folder/$name.sp: $problem"
    }
    set values [sim::figures $text]
    foreach figure $required {
        if {![dict exists $values $figure]} {
            error "sim::run: $folder/$name.sp printed no $figure"
        }
    }
    return $values
}

# Text of a finished run's log
# A missing log, a non-zero exit status of ngspice and an error or warning in
# the log are errors.
proc sim::checked_log {log status message} {
    if {![file isfile $log]} {
        error "ngspice wrote no log $log: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set problem [sim::first_problem $text {}]
    if {$status} {
        error "ngspice failed, as $log shows: [expr {$problem eq "" ? $message : $problem}]"
    }
    if {$problem ne ""} {
        error "$log: $problem"
    }
    return $text
}

# Run several decks at once, each ngspice on one thread, at most jobs at a time
# Each run is {folder name deck required seed}. Returns the figures of each
# run in order, and fails on the first run that fails.
proc sim::run_many {runs jobs {script sim}} {
    variable finished
    set queue {}
    set index 0
    foreach run $runs {
        lassign $run folder name deck required seed
        set folder [file normalize $folder]
        sim::prepare $folder $name $deck $seed
        lappend queue [list $index $folder $name $required]
        incr index
    }
    set finished {}
    set running 0
    set total [llength $queue]
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue job]
            lassign $job index folder name required
            set command "cd '$folder' && exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $name.sp > $name.log 2>&1"
            set channel [open [list | sh -c $command 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list sim::reap $channel $job]
            incr running
        }
        vwait ::sim::done_one
        incr running -1
        sim::say $script "[dict size $finished] of $total runs done"
    }
    set results {}
    for {set i 0} {$i < $total} {incr i} {
        lassign [dict get $finished $i] status folder name required
        lappend results [sim::finish $folder $name $required $status "exit status $status"]
    }
    return $results
}

# Collect one finished run of sim::run_many
proc sim::reap {channel job} {
    variable finished
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    lassign $job index folder name required
    dict set finished $index [list $status $folder $name $required]
    set ::sim::done_one 1
}

# Commit of the work tree, for the tables to name their run
# The document that the script rewrites is left out
proc sim::provenance {{document doc/sizing.md}} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "sim::provenance: the work tree is no git checkout"
    }
    set changed [exec git -C $root status --porcelain --untracked-files=no -- . :!$document]
    return [expr {$changed eq "" ? "commit $commit" : "commit $commit with uncommitted changes"}]
}

# Write a deck into a run folder, run ngspice in batch mode and read its figures
# The deck prints each figure as "name = value". A run fails on an ngspice
# error, a failed measure, a warning that is not listed as harmless, or a
# missing figure among those required.
proc sim::run {folder name deck required {seed 1}} {
    return [lindex [sim::run_many [list [list $folder $name $deck $required $seed]] 1] 0]
}

# First line of a log that shows an error, a failed measure or a warning
proc sim::first_problem {text fallback} {
    foreach line [split $text \n] {
        if {[regexp -nocase {error|failed|warning} $line] && ![sim::harmless $line]} {
            return [string trim $line]
        }
    }
    return $fallback
}

# Log lines that name an error or warning word but report none
proc sim::harmless {line} {
    foreach pattern {
        {*Note: No compatibility mode selected!*}
        {*Using SPARSE 1.3 as Direct Linear Solver*}
    } {
        if {[string match $pattern $line]} {
            return 1
        }
    }
    return 0
}

# Figures printed as "name = value", the last one of each name
# A value that is not a finite number is an error
proc sim::figures {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || !($value > -Inf && $value < Inf)} {
                error "sim::figures: $name is not a number: $value"
            }
            dict set values $name $value
        }
    }
    return $values
}

# Time in ps to charge a capacitance through a current known at even steps
# The currents in uA are taken at levels one step of step_v apart, and each
# step takes C dV / I with I the mean of its two ends. A current that is not
# positive, a capacitance in fF that is not positive, a value that is not a
# number or fewer than two currents is an error.
proc sim::charge_time_ps {currents_ua capacitance_ff step_v} {
    if {[catch {llength $currents_ua} count] || $count < 2} {
        error "sim::charge_time_ps: fewer than two currents"
    }
    foreach value [list $capacitance_ff $step_v {*}$currents_ua] {
        if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
            error "sim::charge_time_ps: [list $value] is not a number"
        }
    }
    if {$capacitance_ff <= 0 || $step_v <= 0} {
        error "sim::charge_time_ps: the capacitance and the step must be positive"
    }
    set time 0.0
    for {set k 1} {$k < $count} {incr k} {
        set current [expr {([lindex $currents_ua $k-1] + [lindex $currents_ua $k]) / 2.0}]
        if {$current <= 0} {
            error "sim::charge_time_ps: no charging current between points [expr {$k - 1}] and $k"
        }
        set time [expr {$time + $capacitance_ff * 1e-15 * $step_v / ($current * 1e-6)}]
    }
    return [expr {$time * 1e12}]
}

# Rewrite the generated part of a document between its two markers
# The part is marked <!-- begin KEY --> and <!-- end KEY -->, and a missing
# marker is an error, so a table never lands in the wrong place.
proc sim::write_part {document key text} {
    set channel [open $document]
    set content [read $channel]
    close $channel
    set begin "<!-- begin $key -->"
    set end "<!-- end $key -->"
    set first [string first $begin $content]
    set last [string first $end $content]
    if {$first < 0 || $last < $first} {
        error "sim::write_part: $document has no part $key"
    }
    set content "[string range $content 0 [expr {$first + [string length $begin] - 1}]]\n$text\n[string range $content $last end]"
    set channel [open $document w]
    puts -nonewline $channel $content
    close $channel
}

# Markdown table from a header list and a list of rows
proc sim::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "sim::table: a row of [llength $row] cells under [llength $header] headings"
        }
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# Say what a script is doing
proc sim::say {script message} {
    puts "$script: $message"
    flush stdout
}
