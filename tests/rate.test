# Simulation rate of a tile

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {sizing/lib/sim.tcl benches/lib/reduce.tcl benches/lib/tile_deck.tcl benches/lib/rate.tcl} {
    source [file join $root $file]
}
set cases [file join $root tests cases rate]

# Figures of a fixture log, the run finished with exit status 0
proc figures {name {status 0}} {
    set result [rate::finish [file join $::cases $name] $status "exit status $status" 5.0]
    lmap key {sim_ns cpu_s s_per_ns} {format %.4f [dict get $result $key]}
}

# Lines of a deck that start with a word
proc lines_of {deck word} {
    lsearch -all -inline -glob [split $deck \n] "$word *"
}

# Logs
test log-elapsed "the elapsed time of an ngspice without getrusage" -body {
    figures log_elapsed.txt
} -result {5.0000 197.9690 39.5938}

test log-cpu "the CPU time of an ngspice with getrusage" -body {
    figures log_cpu.txt
} -result {5.0000 12.5000 2.5000}

test log-end-inside "an end 0.08% short of 5 ns is read" -body {
    figures log_end_inside.txt
} -result {4.9960 197.9690 39.6255}

foreach {name file message} {
    missing no_such_log.txt "ngspice wrote no log *"
    garbled log_garbled.txt "*total time in the log is not a positive number*"
    zero log_zero_time.txt "*total time in the log is not a positive number*"
    no-time log_no_time.txt "*gives ngspice's total time 0 times, not once"
    two-times log_two_times.txt "*gives ngspice's total time 2 times, not once"
    no-end log_no_end.txt "*gives end_ns 0 times, not once"
    end-short log_end_short.txt "*the transient ended at 4.994000e+00 ns, not at 5.0 ns"
    error log_error.txt "*Error: no such vector time"
} {
    test log-$name "a log that cannot give the rate is an error ($name)" -body {
        figures $file
    } -returnCodes error -match glob -result $message
}

test log-status "a non-zero exit status of ngspice is an error" -body {
    figures log_elapsed.txt 1
} -returnCodes error -match glob -result "ngspice failed, as * shows: exit status 1"

# Stimulus
test pwl-edges "each edge starts at its clock and ramps for 20 ps" -body {
    rate::pwl [rate::defaults] 1 {{1 0} {4.5 1}}
} -result "pwl(0 {vsupply} 1000p {vsupply} 1020p 0 4500p 0 4520p {vsupply})"

set tile [tile_deck::load [file join $root netlist array_sl_16x16.spice]]
set deck [rate::deck $tile [sim::corner tt]]
test deck-idle-high "every RWL_IN of the split-SL tile is high in idle, the selected ones read at 2 ns" -body {
    list [lindex [lines_of $deck vin0] 0] [lindex [lines_of $deck vin15] 0]
} -result [list "vin0 rwl_in_0 0 pwl(0 {vsupply} 1000p {vsupply} 1020p 0 4500p 0 4520p {vsupply})" \
    "vin15 rwl_in_15 0 pwl(0 {vsupply} 1000p {vsupply} 1020p 0 2000p 0 2020p {vsupply} 4000p {vsupply} 4020p 0 4500p 0 4520p {vsupply})"]

test deck-select "SL_SEL of pair 7 rises at 1 ns and precharge ends at 2 ns" -body {
    list [lindex [lines_of $deck vsel7] 0] [lindex [lines_of $deck vsel6] 0] [lindex [lines_of $deck vpre] 0]
} -result [list "vsel7 sl_sel_7 0 pwl(0 0 1000p 0 1020p {vsupply} 4000p {vsupply} 4020p 0)" \
    "vsel6 sl_sel_6 0 dc 0" "vpre pre_n 0 pwl(0 0 2000p 0 2020p {vsupply} 4000p {vsupply} 4020p 0)"]

test deck-data "rows 14 and 15 hold the compute pattern and the other rows zeros" -body {
    set ic [lines_of $deck .ic]
    list [llength $ic] [lsearch -inline $ic "*xb14_1.q)*"] [lsearch -inline $ic "*xb15_1.q)*"] \
        [lsearch -inline $ic "*xb15_3.q)*"] [lsearch -inline $ic "*xb0_3.q)*"]
} -result [list 256 ".ic v(xtile.xb14_1.q)=0 v(xtile.xb14_1.qb)=1.2" ".ic v(xtile.xb15_1.q)=1.2 v(xtile.xb15_1.qb)=0" \
    ".ic v(xtile.xb15_3.q)=1.2 v(xtile.xb15_3.qb)=0" ".ic v(xtile.xb0_3.q)=0 v(xtile.xb0_3.qb)=1.2"]

test deck-plain "every RWL_IN of the plain tile is low in idle" -body {
    set plain [rate::deck [tile_deck::load [file join $root netlist array_plain_16x16.spice]] [sim::corner tt]]
    list [lindex [lines_of $plain vin0] 0] [lindex [lines_of $plain vin14] 0] [llength [lines_of $plain vsel0]]
} -result [list "vin0 rwl_in_0 0 dc 0" "vin14 rwl_in_14 0 pwl(0 0 2000p 0 2020p {vsupply} 4000p {vsupply} 4020p 0)" 0]

cleanupTests
