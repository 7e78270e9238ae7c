# Trace of the d_cosim run from its VCD

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root rtl lib trace.tcl]

try {
    if {[llength $argv] != 3} {
        error "usage: tclsh rtl/trace_vcd.tcl STIMULUS CONTROLLER_DIR RUN_DIR"
    }
    lassign $argv stimulus_file controller folder
    set log [file join $folder controller.log]
    set vcd_file [file join $folder controller.vcd]
    set trace_file [file join $folder ngspice.trace]

    # Refuse a run that reported a problem
    set problems [trace::log_problems $log]
    if {$problems ne ""} {
        error "$log reports a problem: [lindex $problems 0]"
    }
    puts "trace_vcd: $log reports no problem"

    # Sample each cycle
    set inputs [trace::ports [file join $controller row_controller_obj_dir inputs.h]]
    set stimulus [trace::read_stimulus $stimulus_file $inputs]
    set vcd [trace::read_vcd $vcd_file]
    set records [trace::vcd_trace $vcd [dict get $stimulus cycles]]
    puts "trace_vcd: sampled [llength $records] cycles from $vcd_file"

    # Write the trace
    set channel [open $trace_file w]
    puts $channel "# cycle [dict keys $trace::fields]"
    foreach record $records {
        puts $channel [join $record]
    }
    close $channel
    puts "trace_vcd: wrote $trace_file"
} on error {message} {
    puts stderr "trace_vcd: $message"
    exit 1
}
