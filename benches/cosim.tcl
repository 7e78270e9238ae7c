# Row controller on the schematic tile

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {sizing/lib/sim.tcl benches/lib/reduce.tcl benches/lib/tile_deck.tcl rtl/lib/trace.tcl benches/lib/cosim.tcl} {
    source [file join $root $file]
}

try {
    if {[llength $argv]} {
        error "usage: tclsh benches/cosim.tcl"
    }

    # Tile, corner and controller build
    set tile [tile_deck::load [file join $root netlist array_sl_16x16.spice]]
    set corner [sim::corner tt]
    set build [file join $root build controller sl]
    set library [file join $build row_controller.so]
    set headers [file join $build row_controller_obj_dir]
    set inputs [trace::ports [file join $headers inputs.h]]
    set outputs [trace::ports [file join $headers outputs.h]]
    set settings [cosim::defaults]
    set columns [dict get $tile columns]
    set expected [cosim::expected [dict get $settings cases]]
    sim::say cosim "[dict get $tile name] (schematic) at tt, rows [dict get $settings a] and [dict get $settings b],\
        controller $library"
    sim::say cosim "row [dict get $settings a] holds [cosim::bits [dict get $expected a] $columns],\
        row [dict get $settings b] [cosim::bits [dict get $expected b] $columns] (column 0 last)"

    # Write the deck into an emptied run folder, so that no stale log is read
    set folder [file join $root build cosim]
    file delete -force $folder
    sim::prepare $folder cosim [cosim::deck $tile $corner $library $inputs $outputs $settings] 1

    # Run ngspice on one thread
    sim::say cosim "running ngspice in $folder"
    set command "cd '$folder' && exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b cosim.sp > cosim.log 2>&1"
    set started [clock milliseconds]
    set status [catch {exec sh -c $command} message]
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
    sim::say cosim [format "ngspice took %.1f s" $elapsed]

    # Words against the stored data
    set figures [cosim::finish [file join $folder cosim.log] $status $message $expected $columns]
    sim::say cosim "valid rose [dict get $figures valid_rose], timeout rose [dict get $figures timeout_rose]"
    foreach word {or nor and nand} {
        sim::say cosim [format "%-4s read %s, expected %s" $word \
            [cosim::bits [dict get $figures word_$word] $columns] [cosim::bits [dict get $expected $word] $columns]]
    }
    puts [format "elapsed_s = %.1f" $elapsed]
    puts "errors = [dict get $figures errors]"
    if {[dict get $figures errors]} {
        error "the controller read [dict get $figures errors] errors"
    }
} on error {message} {
    puts stderr "cosim: $message"
    exit 1
}
