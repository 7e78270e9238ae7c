# Simulation rate of a tile

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {sizing/lib/sim.tcl benches/lib/reduce.tcl benches/lib/tile_deck.tcl benches/lib/rate.tcl} {
    source [file join $root $file]
}

try {
    # Read the netlist and the corner
    if {[llength $argv] > 3} {
        error "usage: tclsh benches/rate.tcl \[NETLIST\] \[CORNER\] \[STEP_PS\]"
    }
    lassign $argv netlist corner_name step_ps
    if {$netlist eq ""} {
        set netlist [file join $root build extracted array_sl_16x16.spice]
    }
    if {$corner_name eq ""} {
        set corner_name tt
    }
    set netlist [file normalize $netlist]
    set tile [tile_deck::load $netlist]
    set corner [sim::corner $corner_name]
    set settings [rate::defaults]
    if {$step_ps ne ""} {
        if {![string is double -strict $step_ps] || $step_ps <= 0} {
            error "the step must be a positive number of ps, not $step_ps"
        }
        dict set settings step_ps $step_ps
    }
    set name [dict get $tile name]
    set form [dict get $tile form]
    puts "rate: $name ($form) from $netlist at $corner_name with a step of [dict get $settings step_ps] ps"

    # Write the deck into an emptied run folder, so that no stale log is read
    set folder [file join $root build rate ${name}_${form}_${corner_name}_[dict get $settings step_ps]ps]
    file delete -force $folder
    set deck [rate::deck $tile $corner $settings]
    sim::prepare $folder rate $deck 1

    # Run ngspice on one thread
    puts "rate: running ngspice in $folder"
    flush stdout
    set command "cd '$folder' && exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b rate.sp > rate.log 2>&1"
    set status [catch {exec sh -c $command} message]

    # Figures
    set end_ns [expr {[dict get $settings end_clocks] * [dict get $settings clock_ns]}]
    set figures [rate::finish [file join $folder rate.log] $status $message $end_ns]
    puts [format "sim_ns = %.3f" [dict get $figures sim_ns]]
    puts [format "cpu_s = %.2f" [dict get $figures cpu_s]]
    puts [format "s_per_ns = %.2f" [dict get $figures s_per_ns]]
} on error {message} {
    puts stderr "rate: $message"
    exit 1
}
