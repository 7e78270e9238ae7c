# Compute operation bench

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {sizing/lib/sim.tcl benches/lib/reduce.tcl benches/lib/tile_deck.tcl sizing/lib/tile_sl.tcl
        benches/lib/compute.tcl} {
    source [file join $root $file]
}

try {
    if {[llength $argv] != 1 || [lindex $argv 0] ni {compute cross}} {
        error "usage: tclsh benches/compute.tcl compute|cross"
    }
    set name [lindex $argv 0]

    # Read the run's settings from signoff
    foreach variable {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "$variable is not set"
        }
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set corner $::env(SIGNOFF_CORNER)
    set vdd $::env(SIGNOFF_VDD)
    if {![reduce::finite $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD [list $vdd] is not a positive number of volts"
    }
    set tile [tile_deck::load $::env(SIGNOFF_NETLIST)]
    set settings [dict merge [compute::defaults] [list library [compute::library]]]
    set operation [compute::operation $name [dict get $tile rows] [dict get $tile columns]]
    sim::say $name "$corner, [dict get $tile name] ([dict get $tile form]) from $::env(SIGNOFF_NETLIST),\
        rows [dict get $operation a] and [dict get $operation b], cases [join [dict get $operation cases]] from column 0"

    # Write the deck with the kit's .spiceinit on one thread
    set deck [compute::deck $tile $settings $operation $corner $vdd [file normalize $::env(SIGNOFF_HEADER)]]
    foreach file {transient.txt sweep.txt compute.log columns.txt} {
        file delete [file join $folder $file]
    }
    set channel [open [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set init [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "$init\nset num_threads=1"
    close $channel
    set channel [open [file join $folder compute.sp] w]
    puts -nonewline $channel $deck
    close $channel

    # Run ngspice
    sim::say $name "$corner, running ngspice in $folder"
    set started [clock milliseconds]
    set status [catch {
        exec sh -c {cd "$1" && exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b compute.sp > compute.log 2>&1} sh $folder
    } message]
    set log [file join $folder compute.log]
    if {![file isfile $log]} {
        error "ngspice wrote no log $log: $message"
    }
    set channel [open $log]
    set problem [compute::log_problem [read $channel]]
    close $channel
    if {$status} {
        error "ngspice failed, as $log shows: [expr {$problem eq "" ? $message : $problem}]"
    }
    if {$problem ne ""} {
        error "$log: $problem"
    }
    sim::say $name [format "%s, ngspice took %.1f s" $corner [expr {([clock milliseconds] - $started) / 1000.0}]]

    # Reduce and report
    set figures [compute::figures $folder $tile $operation $settings $vdd]
    set channel [open [file join $folder columns.txt] w]
    puts $channel [compute::columns_text $figures]
    close $channel
    dict for {c record} [dict get $figures columns] {
        set line [format "%s, column %d (case %s) RBL %.1f mV, trips" $corner $c [dict get $record case] \
            [expr {1000 * [dict get $record level]}]]
        foreach side {trip_high trip_low} {
            set trip [dict get $record $side]
            if {$trip eq "never"} {
                append line " never"
            } else {
                append line [format " %.1f" [expr {1000 * $trip}]]
            }
        }
        append line " mV, outputs settled"
        foreach output {OR NOR AND NAND} {
            set time [dict get $record $output]
            if {$time eq "never"} {
                append line " never"
            } else {
                append line [format " %.3f" $time]
            }
        }
        sim::say $name "$line ns"
    }
    lassign [dict get $figures latest] delay_ns label output
    sim::say $name [format "%s, latest output %s of column %s at %.4f ns after the RWL rise" \
        $corner $output $label $delay_ns]
    lassign [dict get $figures worst_margin] margin_mv label side
    sim::say $name [format "%s, worst margin %.2f mV against the %s trip in column %s" \
        $corner $margin_mv $side $label]
    puts [format "delay_ns = %.4f" $delay_ns]
    puts "errors = [dict get $figures errors]"
    puts [format "margin_mv = %.2f" $margin_mv]
    if {[dict get $figures sl_mv] ne ""} {
        puts [format "sl_mv = %.2f" [dict get $figures sl_mv]]
    }
} on error {message} {
    puts stderr "compute: $message"
    exit 1
}
