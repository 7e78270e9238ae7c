# Sense pair and detector logic

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing lib sim.tcl]
set outdir [file join $root build tests sense]
file mkdir $outdir
set corner [sim::corner tt]
set vdd [dict get $corner vdd]

# Deck of both hand-written netlists on one RBL source
# A DC sweep of RBL finds the trips of the high-trip and low-trip inverters
# and of the detector inverter, each where its output crosses VDD/2. Three
# operating points then print every output with RBL at VDD, at 0 V and
# midway between the sense pair's trips. The outputs' nodes carry a prefix,
# because or and and are operators in ngspice's expressions.
proc logic_deck {} {
    global root corner vdd
    set half [expr {$vdd / 2.0}]
    set lines [list "Sense pair and detector logic" [sim::header $corner] \
        ".include [file join $root netlist sense_pair.spice]" \
        ".include [file join $root netlist detector.spice]" \
        "vdd vdd 0 dc {vsupply}" "vss vss 0 dc 0" "vrbl rbl 0 dc 0" \
        "xsense rbl out_or out_nor out_and out_nand vdd vss sense_pair" \
        "xdetector rbl out_done out_done_n vdd vss detector" \
        .control "dc vrbl 0 $vdd 0.001" \
        "meas dc trip_high when v(xsense.high_y)=$half cross=1" \
        "meas dc trip_low when v(xsense.low_y)=$half cross=1" \
        "meas dc trip_detector when v(xdetector.det_y)=$half cross=1" \
        "let between = (trip_high + trip_low) / 2" \
        "set rbl_between = \$&between"]
    foreach {point level} [list vdd $vdd ground 0 between {$rbl_between}] {
        lappend lines "alter vrbl dc = $level" op
        foreach output {or nor and nand done done_n} {
            lappend lines "let ${output}_$point = v(out_$output)"
            lappend lines "print ${output}_$point"
        }
    }
    lappend lines "echo rbl_between = \$rbl_between" .endc .end
    return [join $lines \n]
}

# Figures of the logic deck, run once
proc logic {} {
    global outdir
    if {![info exists ::figures]} {
        set required {trip_high trip_low trip_detector rbl_between}
        foreach point {vdd ground between} {
            foreach output {or nor and nand done done_n} {
                lappend required ${output}_$point
            }
        }
        puts "sense.test: running the logic deck at tt"
        set ::figures [sim::run [file join $outdir logic] logic [logic_deck] $required]
        foreach name {trip_high trip_low trip_detector rbl_between} {
            puts "sense.test: $name [format %.1f [expr {1000 * [dict get $::figures $name]}]] mV"
        }
    }
    return $::figures
}

# Logic level of an output: 1 above 90% of VDD, 0 below 10%, else its voltage
proc level {value} {
    global vdd
    if {$value > 0.9 * $vdd} {
        return 1
    }
    if {$value < 0.1 * $vdd} {
        return 0
    }
    return [format %.3fV $value]
}

# Levels of some outputs at one operating point
proc levels {point outputs} {
    set figures [logic]
    set out {}
    foreach output $outputs {
        lappend out [string toupper $output] [level [dict get $figures ${output}_$point]]
    }
    return $out
}

# Levels of the detector's three nodes with RBL at VDD and at 0 V, from one operating point each
# Returns {DET_Y level DONE_N level DONE level} for each RBL, VDD first.
proc detector_chain {netlist name} {
    global outdir vdd corner
    set lines [list "Detector chain" [sim::header $corner] ".include $netlist" \
        "vdd vdd 0 dc {vsupply}" "vss vss 0 dc 0" "vrbl rbl 0 dc 0" \
        "xdetector rbl done done_n vdd vss detector" .control]
    set required {}
    foreach point {vdd ground} level [list $vdd 0] {
        lappend lines "alter vrbl dc = $level" op
        foreach node {det_y done_n done} probe {v(xdetector.det_y) v(done_n) v(done)} {
            lappend lines "let ${node}_$point = $probe" "print ${node}_$point"
            lappend required ${node}_$point
        }
    }
    lappend lines .endc .end
    puts "sense.test: running the detector chain of [file tail $netlist] at tt"
    set figures [sim::run [file join $outdir $name] chain [join $lines \n] $required]
    set out {}
    foreach point {vdd ground} {
        set point_levels {}
        foreach node {det_y done_n done} {
            lappend point_levels [string toupper $node] [level [dict get $figures ${node}_$point]]
        }
        lappend out $point_levels
    }
    return $out
}

# Copy of the detector netlist whose DONE driver takes DET_Y in place of DONE_N
proc driver_on_det_y {} {
    global root outdir
    set channel [open [file join $root netlist detector.spice]]
    set text [read $channel]
    close $channel
    set text [string map {"DONE DONE_N VDD VDD" "DONE DET_Y VDD VDD" "DONE DONE_N VSS VSS" "DONE DET_Y VSS VSS"} $text]
    set file [file join $outdir driver_on_det_y.spice]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

test level-limits "a level just inside each rail band is a logic level, and one just outside is not" -body {
    list [level [expr {0.901 * $vdd}]] [level [expr {0.899 * $vdd}]] \
        [level [expr {0.099 * $vdd}]] [level [expr {0.101 * $vdd}]]
} -result {1 1.079V 0 0.121V}

test sense-rbl-high "RBL at VDD gives OR 0, NOR 1, AND 0 and NAND 1" -body {
    levels vdd {or nor and nand}
} -result {OR 0 NOR 1 AND 0 NAND 1}

test sense-rbl-low "RBL at 0 V gives OR 1, NOR 0, AND 1 and NAND 0" -body {
    levels ground {or nor and nand}
} -result {OR 1 NOR 0 AND 1 NAND 0}

test sense-trips "the low trip lies below the high trip, both inside the supply" -body {
    set figures [logic]
    set high [dict get $figures trip_high]
    set low [dict get $figures trip_low]
    expr {0 < $low && $low < $high && $high < $vdd}
} -result 1

test sense-rbl-between "RBL midway between the trips gives OR 1, NOR 0, AND 0 and NAND 1" -body {
    levels between {or nor and nand}
} -result {OR 1 NOR 0 AND 0 NAND 1}

test detector-rbl-high "RBL at VDD gives DONE 0 and DONE_N 1" -body {
    levels vdd {done done_n}
} -result {DONE 0 DONE_N 1}

test detector-rbl-low "RBL at 0 V gives DONE 1 and DONE_N 0" -body {
    levels ground {done done_n}
} -result {DONE 1 DONE_N 0}

test detector-trip "the detector inverter, nfet-heavy, trips below VDD/2" -body {
    set trip [dict get [logic] trip_detector]
    expr {0 < $trip && $trip < $vdd / 2}
} -result 1

test detector-chain "DET_Y inverts RBL, DONE_N inverts DET_Y, and DONE inverts DONE_N" -body {
    detector_chain [file join $root netlist detector.spice] chain
} -result {{DET_Y 0 DONE_N 1 DONE 0} {DET_Y 1 DONE_N 0 DONE 1}}

test detector-chain-miswired "a DONE driver that takes DET_Y gives DONE equal to DONE_N, not its complement" -body {
    detector_chain [driver_on_det_y] miswired
} -result {{DET_Y 0 DONE_N 1 DONE 1} {DET_Y 1 DONE_N 0 DONE 0}}

test detector-chain-no-netlist "a missing netlist stops the run" -body {
    detector_chain [file join $root tests cases nokit.spice] missing
} -returnCodes error -match glob -result "*ngspice failed*nokit.spice*"

cleanupTests
