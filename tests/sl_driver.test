# SL driver polarity

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing lib sim.tcl]
set outdir [file join $root build tests sl_driver]

# Operating point of two drivers of netlist/sl_driver.spice at tt
# One has SL_SEL at VDD, as in the SL-low phase, the other at 0 V, as in idle
proc polarity {} {
    global root outdir
    set netlist [file join $root netlist sl_driver.spice]
    if {![file exists $netlist]} {
        error "no netlist $netlist"
    }
    set deck [join [list "SL driver polarity" [sim::header [sim::corner tt]] \
        ".include $netlist" \
        "vdd vdd 0 dc {vsupply}" \
        "xselected vdd sl_selected vdd 0 sl_driver" \
        "xidle 0 sl_idle vdd 0 sl_driver" \
        .control op \
        "let supply = v(vdd)" "let sl_selected = v(sl_selected)" "let sl_idle = v(sl_idle)" \
        "print supply sl_selected sl_idle" .endc .end] \n]
    puts "sl_driver.test: running ngspice on $netlist"
    return [sim::run $outdir polarity $deck {supply sl_selected sl_idle}]
}

set values {}
test polarity-runs "ngspice gives the supply and both SL levels" -body {
    set values [polarity]
    puts "sl_driver.test: $values"
    lsort [dict keys $values]
} -result {sl_idle sl_selected supply}

test polarity-selected "SL_SEL at VDD pulls SL below 10% of VDD" -body {
    expr {[dict get $values sl_selected] < 0.1 * [dict get $values supply]}
} -result 1

test polarity-idle "SL_SEL at 0 V holds SL above 90% of VDD" -body {
    expr {[dict get $values sl_idle] > 0.9 * [dict get $values supply]}
} -result 1

cleanupTests
