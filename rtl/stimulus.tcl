# Trace stimulus for Icarus and d_cosim

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root rtl lib trace.tcl]

try {
    if {[llength $argv] != 3} {
        error "usage: tclsh rtl/stimulus.tcl STIMULUS CONTROLLER_DIR RUN_DIR"
    }
    lassign $argv stimulus_file controller folder
    set controller [file normalize $controller]
    set library [file join $controller row_controller.so]
    if {![file isfile $library]} {
        error "$library is missing, so run make controller first"
    }

    # Ports in d_cosim order
    set headers [file join $controller row_controller_obj_dir]
    set inputs [trace::ports [file join $headers inputs.h]]
    set outputs [trace::ports [file join $headers outputs.h]]
    puts "stimulus: [llength [trace::all_pins $inputs]] input and\
          [llength [trace::all_pins $outputs]] output pins from $headers"

    # Events with the clock
    set stimulus [trace::read_stimulus $stimulus_file $inputs]
    set cycles [dict get $stimulus cycles]
    set timeline [trace::timeline $stimulus $inputs]
    puts "stimulus: $cycles cycles, [llength [dict get $stimulus events]] events\
          and [expr {[llength $timeline] / 2}] change times from $stimulus_file"

    # Write the Icarus include, the d_source rows and the deck
    file mkdir $folder
    set source [file tail $stimulus_file]
    foreach {name text} [list \
            trace_events.vh [trace::verilog_events $timeline $inputs $cycles $source] \
            controller_source.txt [trace::source_rows $timeline $inputs $source] \
            controller.cir [trace::deck $inputs $outputs $library $cycles $source]] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
        puts "stimulus: wrote [file join $folder $name]"
    }
} on error {message} {
    puts stderr "stimulus: $message"
    exit 1
}
