# Row controller traces

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root rtl lib trace.tcl]
set cases [file join $root tests cases trace]
set scratch [file join $root build tests trace]
file delete -force $scratch
file mkdir $scratch

# Controller inputs in d_cosim order
set inputs {clk 0 0 rst_n 0 0 start 0 0 a 3 0 b 3 0 done 0 0
            sense_or 15 0 sense_nor 15 0 sense_and 15 0 sense_nand 15 0}

# Write a scratch file and return its path
proc scratch {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Read a stimulus given as text
proc stimulus {text} {
    trace::read_stimulus [scratch stimulus.stim $text] $::inputs
}

# Run a script and return its exit status and last line
proc run {script args} {
    set status [catch {exec tclsh [file join $::root rtl $script] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $status [lindex [split [string trim $output] \n] end]
}

# A VCD fixture with one part of it replaced
proc vcd_with {name from to} {
    set channel [open [file join $::cases sample.vcd]]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "sample.vcd holds no [list $from]"
    }
    scratch $name [string map [list $from $to] $text]
}

# Comparison of fixture traces
test compare-equal "two equal traces compare with no difference" -body {
    dict get [trace::compare [file join $cases equal.trace] [file join $cases equal_copy.trace]] differ
} -result 0

test compare-equal-cycles "every cycle of two equal traces is compared" -body {
    dict get [trace::compare [file join $cases equal.trace] [file join $cases equal_copy.trace]] cycles
} -result 5

test compare-one-bit "one bit of one cycle differs" -body {
    dict get [trace::compare [file join $cases equal.trace] [file join $cases one_bit.trace]]
} -result {cycles 5 differ 1 lines {{cycle 3 differs: RWL_IN 0000010000001000 in equal.trace and 0000010000000000 in one_bit.trace}}}

test compare-one-bit-swapped "one bit of one cycle differs with the files swapped" -body {
    dict get [trace::compare [file join $cases one_bit.trace] [file join $cases equal.trace]]
} -result {cycles 5 differ 1 lines {{cycle 3 differs: RWL_IN 0000010000000000 in one_bit.trace and 0000010000001000 in equal.trace}}}

test compare-short "traces of different lengths are an error" -body {
    trace::compare [file join $cases equal.trace] [file join $cases short.trace]
} -returnCodes error -match glob -result "*equal.trace has 5 cycles and *short.trace has 4"

test compare-short-swapped "traces of different lengths are an error in either order" -body {
    trace::compare [file join $cases short.trace] [file join $cases equal.trace]
} -returnCodes error -match glob -result "*short.trace has 4 cycles and *equal.trace has 5"

test compare-missing "a missing trace is an error" -body {
    trace::compare [file join $cases equal.trace] [file join $cases no_such.trace]
} -returnCodes error -match glob -result "*no_such.trace is missing"

test compare-garbled "a trace line with a 7-bit SL_SEL is an error" -body {
    trace::compare [file join $cases equal.trace] [file join $cases garbled.trace]
} -returnCodes error -match glob -result "*garbled.trace line 3 is not *"

test compare-unknown "a trace line with an x is an error" -body {
    trace::read_trace [file join $cases unknown.trace]
} -returnCodes error -match glob -result "*unknown.trace line 3 is not *"

test compare-gap "a trace that skips a cycle is an error" -body {
    trace::read_trace [file join $cases gap.trace]
} -returnCodes error -match glob -result "*gap.trace line 3 has cycle 3, not 2"

test compare-empty "a trace without a cycle is an error" -body {
    trace::compare [file join $cases empty.trace] [file join $cases empty.trace]
} -returnCodes error -match glob -result "*empty.trace holds no cycle"

test compare-wide "a trace line with a 17-bit RWL_IN is an error" -body {
    trace::read_trace [scratch wide.trace "1 0 00000000 11111111111111111 0\n"]
} -returnCodes error -match glob -result "*wide.trace line 1 is not *"

# Exit status of the comparison script
test script-equal "the script passes equal traces" -body {
    run trace_compare.tcl [file join $cases equal.trace] [file join $cases equal_copy.trace]
} -result {0 {trace: 5 cycles compared, 0 differ}}

test script-one-bit "the script fails on one differing bit" -body {
    run trace_compare.tcl [file join $cases one_bit.trace] [file join $cases equal.trace]
} -result {1 {trace: 5 cycles compared, 1 differ}}

test script-short "the script fails on traces of different lengths" -body {
    lindex [run trace_compare.tcl [file join $cases equal.trace] [file join $cases short.trace]] 0
} -result 1

test script-missing "the script fails on a missing trace" -body {
    lindex [run trace_compare.tcl [file join $cases no_such.trace] [file join $cases equal.trace]] 0
} -result 1

test script-garbled "the script fails on a garbled trace" -body {
    lindex [run trace_compare.tcl [file join $cases garbled.trace] [file join $cases garbled.trace]] 0
} -result 1

test script-empty "the script fails on two empty traces" -body {
    lindex [run trace_compare.tcl [file join $cases empty.trace] [file join $cases empty.trace]] 0
} -result 1

# VCD reader
test vcd-samples "each cycle is sampled 250 ps after its rising edge" -body {
    trace::vcd_trace [trace::read_vcd [file join $cases sample.vcd]] 3
} -result {{1 0 00000000 1111111111111111 0} {2 1 00000000 1111111111110111 0} {3 1 00000001 1111111111110111 0}}

test vcd-at-sample-rise "a change exactly at the sample time is taken" -body {
    set vcd [trace::read_vcd [file join $cases sample.vcd]]
    list [trace::sample $vcd pre_n 2249] [trace::sample $vcd pre_n 2250]
} -result {0 1}

test vcd-at-sample-fall "a fall exactly at the sample time is taken" -body {
    set vcd [trace::read_vcd [file join $cases sample.vcd]]
    list [trace::sample $vcd valid 3249] [trace::sample $vcd valid 3250]
} -result {1 0}

test vcd-after-sample "a change 1 ps after the sample time is not taken" -body {
    set vcd [trace::read_vcd [file join $cases sample.vcd]]
    list [trace::sample $vcd sl_sel_0 2250] [trace::sample $vcd sl_sel_0 2251]
} -result {0 1}

test vcd-same-stamp "of two changes under one time stamp the later is taken" -body {
    trace::sample [trace::read_vcd [file join $cases sample.vcd]] rwl_in_0 3010
} -result 1

test vcd-ns "a VCD in ns is sampled at the same times" -body {
    set path [scratch ns.vcd "\$timescale 1 ns \$end\n\$var wire 1 ! valid \$end\n\$enddefinitions \$end\n0!\n#2\n1!\n#3\n0!\n#4\n"]
    set vcd [trace::read_vcd $path]
    list [trace::sample $vcd valid 1999] [trace::sample $vcd valid 2000] [trace::sample $vcd valid 3250]
} -result {0 1 0}

test vcd-end "a sample after the last time stamp is an error" -body {
    trace::vcd_trace [trace::read_vcd [file join $cases sample.vcd]] 4
} -returnCodes error -match glob -result "*ends at 3500.0 ps, before 4250 ps"

test vcd-end-inside "a sample at the last time stamp is taken" -body {
    set vcd [trace::read_vcd [file join $cases sample.vcd]]
    trace::sample $vcd clk 3500
} -result 0

test vcd-missing "a missing VCD is an error" -body {
    trace::read_vcd [file join $cases no_such.vcd]
} -returnCodes error -match glob -result "*no_such.vcd is missing"

test vcd-no-node "a traced node missing from the VCD is an error" -body {
    trace::vcd_trace [trace::read_vcd [vcd_with no_node.vcd "rwl_in_9 " "rwl_in_90 "]] 1
} -returnCodes error -match glob -result "*holds no node rwl_in_9"

test vcd-unknown "an x on a traced node is an error" -body {
    trace::vcd_trace [trace::read_vcd [vcd_with unknown.vcd "#2249\n07" "#2249\nx7"]] 3
} -returnCodes error -match glob -result "*rwl_in_3 is x at 2250 ps, in cycle 2"

test vcd-vector "a vector change is an error" -body {
    trace::read_vcd [vcd_with vector.vcd "#2249\n07" "#2249\nb0 7"]
} -returnCodes error -match glob -result "*has b0 where a single-bit change belongs"

test vcd-backwards "a time stamp that goes back is an error" -body {
    trace::read_vcd [vcd_with backwards.vcd "#2251" "#2248"]
} -returnCodes error -match glob -result "*goes back in time from 2250 to 2248"

test vcd-undeclared "a change of an undeclared code is an error" -body {
    trace::read_vcd [vcd_with undeclared.vcd "#2249\n07" "#2249\n0<"]
} -returnCodes error -match glob -result "*changes the undeclared code <"

test vcd-real "a real variable is an error" -body {
    trace::read_vcd [vcd_with real.vcd "wire 1 ; valid" "real 1 ; valid"]
} -returnCodes error -match glob -result "*not a single-bit wire*"

test vcd-no-timescale "a VCD without a timescale is an error" -body {
    trace::read_vcd [vcd_with no_timescale.vcd "\$timescale 1 ps \$end" ""]
} -returnCodes error -match glob -result "*gives no timescale"

test vcd-bad-timescale "a timescale of 2 ps is an error" -body {
    trace::read_vcd [vcd_with bad_timescale.vcd "\$timescale 1 ps" "\$timescale 2 ps"]
} -returnCodes error -match glob -result "*timescale 2 ps is not a VCD time unit"

test vcd-truncated "a VCD cut inside its header is an error" -body {
    trace::read_vcd [scratch truncated.vcd "\$timescale 1 ps \$end\n\$var wire 1 ! clk"]
} -returnCodes error -match glob -result "*where a header section belongs"

test vcd-empty "an empty VCD is an error" -body {
    trace::read_vcd [scratch empty.vcd ""]
} -returnCodes error -match glob -result "*has no \$enddefinitions"

# Trace of a d_cosim run folder
proc vcd_run {log} {
    set controller [file join $::scratch controller]
    set folder [file join $::scratch run]
    file delete -force $controller $folder
    file mkdir [file join $controller row_controller_obj_dir] $folder
    scratch controller/row_controller_obj_dir/inputs.h "VL_DATA(8,clk,0,0)\nVL_DATA(8,done,0,0)\n"
    set stimulus [scratch run.stim "cycles 3\n1600 done 1\n"]
    file copy [file join $::cases $log] [file join $folder controller.log]
    file copy [file join $::cases sample.vcd] [file join $folder controller.vcd]
    run trace_vcd.tcl $stimulus $controller $folder
}

test script-vcd-clean "a clean run folder gives its trace" -body {
    set status [lindex [vcd_run log_clean.txt] 0]
    list $status [trace::read_trace [file join $scratch run ngspice.trace]]
} -result {0 {{1 0 00000000 1111111111111111 0} {2 1 00000000 1111111111110111 0} {3 1 00000001 1111111111110111 0}}}

test script-vcd-problem "a run folder whose log reports a problem fails" -body {
    vcd_run log_port_count.txt
} -match glob -result {1 {trace_vcd: *controller.log reports a problem: *mismatched XSPICE/co-simulator output counts: 91/92.}}

# ngspice logs
test log-clean "the log of the trace run reports no problem" -body {
    trace::log_problems [file join $cases log_clean.txt]
} -result {}

test log-source "a d_source that cannot read its file is a problem" -body {
    lindex [trace::log_problems [file join $cases log_source_error.txt]] 0
} -result {Instance: asource   Message:}

test log-port-count "a d_cosim port count that differs is a problem" -body {
    lindex [trace::log_problems [file join $cases log_port_count.txt]] 0
} -result {Instance: acontroller   Message: Warning: mismatched XSPICE/co-simulator output counts: 91/92.}

test log-missing "a missing log is an error" -body {
    trace::log_problems [file join $cases no_such_log.txt]
} -returnCodes error -match glob -result "*no_such_log.txt is missing"

# Ports of vlnggen headers
test ports-read "ports are read in header order with their bit ranges" -body {
    trace::ports [file join $cases ports.h]
} -result {clk 0 0 a 3 0 sense_or 15 0}

test ports-pins "pins run from the most significant bit down" -body {
    trace::all_pins [trace::ports [file join $cases ports.h]]
} -result {clk a_3 a_2 a_1 a_0 sense_or_15 sense_or_14 sense_or_13 sense_or_12 sense_or_11 sense_or_10 sense_or_9 sense_or_8 sense_or_7 sense_or_6 sense_or_5 sense_or_4 sense_or_3 sense_or_2 sense_or_1 sense_or_0}

test ports-garbled "a header line that is not VL_DATA is an error" -body {
    trace::ports [file join $cases ports_garbled.h]
} -returnCodes error -match glob -result "*is not a port: VL_IN8(&a,3,0);"

test ports-missing "a missing header asks for make controller" -body {
    trace::ports [file join $cases no_such.h]
} -returnCodes error -match glob -result "*no_such.h is missing, so run make controller first"

test ports-vcd-nodes "the VCD holds the clock and each traced bit" -body {
    llength [trace::vcd_nodes {PRE_N 0 0 SL_SEL 7 0 valid 0 0 busy 0 0 RWL_IN 15 0}]
} -result 27

test ports-vcd-width "a traced output of another width is an error" -body {
    trace::vcd_nodes {PRE_N 0 0 SL_SEL 3 0 valid 0 0 RWL_IN 15 0}
} -returnCodes error -match glob -result "*SL_SEL is 4 bits wide, not 8"

# Stimulus descriptions
test stimulus-read "events are read and sorted by time" -body {
    stimulus "cycles 3\n2600 a 3\n0 rst_n 0\n1600 rst_n 1\n2600 sense_or 0x00ff # mask\n"
} -result {cycles 3 events {{0 rst_n 0} {1600 rst_n 1} {2600 a 3} {2600 sense_or 255}}}

test stimulus-edge-inside "an event 50 ps after a rising edge is taken" -body {
    dict get [stimulus "cycles 3\n1050 start 1\n"] events
} -result {{1050 start 1}}

test stimulus-edge-past "an event 49 ps after a rising edge is an error" -body {
    stimulus "cycles 3\n1049 start 1\n"
} -returnCodes error -match glob -result "*1049 ps is closer than 50 ps to a rising clock edge"

test stimulus-edge-before "an event 49 ps before a rising edge is an error" -body {
    stimulus "cycles 3\n1951 start 1\n"
} -returnCodes error -match glob -result "*1951 ps is closer than 50 ps to a rising clock edge"

test stimulus-sample-inside "an event 50 ps after a sample time is taken" -body {
    dict get [stimulus "cycles 3\n1300 done 1\n"] events
} -result {{1300 done 1}}

test stimulus-sample-past "an event 49 ps before a sample time is an error" -body {
    stimulus "cycles 3\n1201 done 1\n"
} -returnCodes error -match glob -result "*1201 ps is closer than 50 ps to a sample time"

test stimulus-early-inside "an event at 101 ps is taken" -body {
    dict get [stimulus "cycles 3\n101 rst_n 1\n"] events
} -result {{101 rst_n 1}}

test stimulus-early-past "an event at 100 ps is an error" -body {
    stimulus "cycles 3\n100 rst_n 1\n"
} -returnCodes error -match glob -result "*must be at 0 or later than 100 ps, not at 100 ps"

test stimulus-end "an event at the end of the run is an error" -body {
    stimulus "cycles 3\n4000 rst_n 1\n"
} -returnCodes error -match glob -result "*4000 ps is not before the end of the run at 4000 ps"

test stimulus-value-inside "a 4-bit address takes 15" -body {
    dict get [stimulus "cycles 3\n1600 b 15\n"] events
} -result {{1600 b 15}}

test stimulus-value-past "a 4-bit address refuses 16" -body {
    stimulus "cycles 3\n1600 b 16\n"
} -returnCodes error -match glob -result "*value 16 does not fit in 4 bits"

test stimulus-hex-past "a 16-bit sense word refuses 0x10000" -body {
    stimulus "cycles 3\n1600 sense_nand 0x10000\n"
} -returnCodes error -match glob -result "*value 0x10000 does not fit in 16 bits"

test stimulus-clock "the clock takes no events" -body {
    stimulus "cycles 3\n1600 clk 1\n"
} -returnCodes error -match glob -result "*the clock is drawn by the generator*"

test stimulus-signal "a signal that is not an input is an error" -body {
    stimulus "cycles 3\n1600 valid 1\n"
} -returnCodes error -match glob -result "*valid is not a controller input"

test stimulus-twice "a signal set twice at one time is an error" -body {
    stimulus "cycles 3\n1600 done 1\n1600 done 0\n"
} -returnCodes error -match glob -result "*done is set twice at 1600 ps"

test stimulus-garbled "a line that is not an event is an error" -body {
    stimulus "cycles 3\n1600 done\n"
} -returnCodes error -match glob -result "*line 2: expected \"time_ps signal value\"*"

test stimulus-no-cycles "a stimulus without cycles is an error" -body {
    stimulus "1600 done 1\n"
} -returnCodes error -match glob -result "*gives no cycles line"

test stimulus-zero-cycles "zero cycles is an error" -body {
    stimulus "cycles 0\n"
} -returnCodes error -match glob -result "*cycles 0 is not a positive whole number"

test stimulus-missing "a missing stimulus is an error" -body {
    trace::read_stimulus [file join $cases no_such.stim] $inputs
} -returnCodes error -match glob -result "*no_such.stim is missing"

test stimulus-case "the committed stimulus is read" -body {
    dict get [trace::read_stimulus [file join $cases controller.stim] $inputs] cycles
} -result 36

# Timeline and the files written from it
set small {clk 0 0 rst_n 0 0 a 1 0}

test timeline-clock "the clock rises at every whole ns and falls half a period later" -body {
    trace::timeline {cycles 2 events {{0 rst_n 0} {1600 a 2}}} $small
} -result {0 {clk 0 rst_n 0 a 0} 1000 {clk 1} 1500 {clk 0} 1600 {a 2} 2000 {clk 1} 2500 {clk 0}}

test timeline-source "d_source rows hold every pin, most significant bit first" -body {
    set timeline [trace::timeline {cycles 1 events {{0 rst_n 0} {1200 a 2} {1300 rst_n 1}}} $small]
    lrange [split [trace::source_rows $timeline $small test.stim] \n] 1 end
} -result {{0 0s 0s 0s 0s} {1000p 1s 0s 0s 0s} {1200p 1s 0s 1s 0s} {1300p 1s 1s 1s 0s} {1500p 0s 1s 1s 0s} {}}

test timeline-verilog "the Icarus include waits between change times" -body {
    set timeline [trace::timeline {cycles 1 events {{1200 a 2}}} $small]
    lrange [split [trace::verilog_events $timeline $small 1 test.stim] \n] 6 end
} -result {{initial begin} {    clk = 1'd0;} {    rst_n = 1'd0;} {    a = 2'd0;} {    #1000;} {    clk = 1'd1;} {    #200;} {    a = 2'd2;} {    #300;} {    clk = 1'd0;} end {}}

test timeline-generated "each written file names its generator on its first line" -body {
    set timeline [trace::timeline {cycles 1 events {}} $small]
    lmap text [list [trace::verilog_events $timeline $small 1 test.stim] \
                    [trace::source_rows $timeline $small test.stim] \
                    [trace::deck $small {PRE_N 0 0 SL_SEL 7 0 RWL_IN 15 0 valid 0 0} lib.so 1 test.stim]] {
        lindex [split $text \n] 0
    }
} -result {{// Generated by rtl/stimulus.tcl from test.stim} {* Generated by rtl/stimulus.tcl from test.stim} {* Generated by rtl/stimulus.tcl from test.stim}}

cleanupTests
