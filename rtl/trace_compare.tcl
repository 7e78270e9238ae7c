# Compare two controller traces

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root rtl lib trace.tcl]

try {
    if {[llength $argv] != 2} {
        error "usage: tclsh rtl/trace_compare.tcl FIRST SECOND"
    }
    lassign $argv first second
    puts "trace: comparing $first with $second"
    set result [trace::compare $first $second]
    foreach line [dict get $result lines] {
        puts "trace: $line"
    }
    puts "trace: [dict get $result cycles] cycles compared, [dict get $result differ] differ"
    exit [expr {[dict get $result differ] > 0}]
} on error {message} {
    puts stderr "trace: $message"
    exit 1
}
