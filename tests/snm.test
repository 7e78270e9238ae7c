# Hold SNM bench library

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib snm.tcl]
set cases [file join $root tests cases snm]

# Helpers
proc case {name} {
    file join $::cases $name
}

# Largest squares of two curve files, in mV to 0.001 mV
proc lobes {first second} {
    set result [snm::squares [snm::read_curve [case $first]] [snm::read_curve [case $second]]]
    lmap key {upper_mv lower_mv hold_mv} {format %.3f [dict get $result $key]}
}

# Piecewise-linear curve of a file, sampled every step in V
proc sampled {name step} {
    set corners [snm::read_curve [case $name]]
    set last [lindex $corners end 0]
    set points {}
    set k 1
    for {set i 0} {$i * $step <= $last + 1e-12} {incr i} {
        set x [expr {$i * $step}]
        while {[lindex $corners $k 0] < $x && $k < [llength $corners] - 1} {
            incr k
        }
        lassign [lindex $corners $k-1] x0 y0
        lassign [lindex $corners $k] x1 y1
        lappend points [list $x [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]]
    }
    return $points
}

# Open loop of a fixture netlist
proc opened {name} {
    snm::open_loop [snm::read_text [case $name]] [snm::defaults]
}

# Hand case
# VDD is 1 V. Inverter 1 falls linearly from 1 V at an input of 0.2 V to 0 V
# at 0.6 V, so y = 1.5 - 2.5 x there. Inverter 2 falls from 1 V at 0.5 V to
# 0 V at 0.7 V, so mirrored into the axes of inverter 1 it runs x = 0 above
# y = 0.7, x = 3.5 - 5 y between 0.5 and 0.7, and x = 1 below 0.5.
# Upper lobe: the square's lower-left corner lies on mirrored curve 2 and its
# upper-right corner on curve 1. From the knee (0, 0.7) the corner
# (s, 0.7 + s) meets the slope of curve 1 where 0.7 + s = 1.5 - 2.5 s, so
# s = 0.8 / 3.5 = 0.228571 V. From (0, y) with y above 0.7 the same gives
# 3.5 s = 1.5 - y, and from (p, 0.7 - 0.2 p) on the slope 3.5 s = 0.8 - 2.3 p,
# both smaller. The upper lobe is 228.571 mV.
# Lower lobe: the lower-left corner lies on curve 1 and the upper-right
# corner on mirrored curve 2. From the knee (1, 0.5) the corner (1 - s, 0.5 - s)
# meets the slope of curve 1 where 0.5 - s = 1.5 - 2.5 (1 - s), so
# s = 1.5 / 3.5 = 0.428571 V. From the knee (0.6, 0) of curve 1 the square
# reaches x = 1 at s = 0.4. The lower lobe is 428.571 mV, and the hold SNM
# is the smaller, 228.571 mV.
test hand-case "the hand case gives 228.571 and 428.571 mV, and the smaller is the hold figure" -body {
    lobes hand_inverter1.txt hand_inverter2.txt
} -result {228.571 428.571 228.571}

test hand-case-swapped "with the inverters swapped the lobes trade places and the smaller is still picked" -body {
    lobes hand_inverter2.txt hand_inverter1.txt
} -result {428.571 228.571 228.571}

test hand-case-squares "the squares sit at the knees found by hand" -body {
    set result [snm::squares [snm::read_curve [case hand_inverter1.txt]] \
        [snm::read_curve [case hand_inverter2.txt]]]
    lmap value [concat [dict get $result upper_square] [dict get $result lower_square]] {
        format %.6f $value
    }
} -result {0.000000 0.700000 0.228571 0.571429 0.071429 0.428571}

test hand-case-sampled "the hand case sampled every 1 mV agrees within 2 mV" -body {
    set result [snm::squares [sampled hand_inverter1.txt 0.001] [sampled hand_inverter2.txt 0.001]]
    list [expr {abs([dict get $result upper_mv] - 228.571) < 2}] \
        [expr {abs([dict get $result lower_mv] - 428.571) < 2}]
} -result {1 1}

# Limit of 250 mV
# Curve 2 of the hand case moved to fall from 1 V at b - 0.2 to 0 V at b.
# From the knee (0, b) the upper square reaches the slope of curve 1 where
# b + s = 1.5 - 2.5 s, so s = (1.5 - b) / 3.5: b = 0.6285 gives 249 mV and
# b = 0.6215 gives 251 mV. The lower lobe, s = (b + 0.8) / 3.5 from the knee
# (1, b - 0.2), stays above 400 mV.
test limit-below "a smaller lobe of 249 mV is below the limit" -body {
    lobes hand_inverter1.txt limit_249_inverter2.txt
} -result {249.000 408.143 249.000}

test limit-above "a smaller lobe of 251 mV is above the limit" -body {
    lobes hand_inverter1.txt limit_251_inverter2.txt
} -result {251.000 406.143 251.000}

test limit-below-swapped "the 249 mV lobe is picked with the inverters swapped" -body {
    lobes limit_249_inverter2.txt hand_inverter1.txt
} -result {408.143 249.000 249.000}

test limit-above-swapped "the 251 mV lobe is picked with the inverters swapped" -body {
    lobes limit_251_inverter2.txt hand_inverter1.txt
} -result {406.143 251.000 251.000}

# Curves without a butterfly
# Mirrored curve 2 rises from (0.6, 0) to (0.6, 0.2), crosses to (0, 0.3) and
# runs up the left edge, all below curve 1, so the two touch only at (0, 1).
test no-butterfly "curves that do not cross are refused" -body {
    lobes apart_inverter1.txt apart_inverter2.txt
} -returnCodes error -result "snm: the curves do not cross, so there is no butterfly"

test no-butterfly-swapped "curves that do not cross are refused in either order" -body {
    lobes apart_inverter2.txt apart_inverter1.txt
} -returnCodes error -result "snm: the curves do not cross, so there is no butterfly"

test no-common-range "curves with no common range are refused" -body {
    snm::squares {{0 0.2} {0.1 0.1}} {{0 0.9} {0.1 0.8}}
} -returnCodes error -result "snm: the two curves share no range"

test rising-output "an output that rises faster than its input is refused" -body {
    snm::squares {{0 1} {0.2 1} {0.4 0.2} {0.5 0.5} {0.6 0} {1 0}} {{0 1} {0.5 1} {0.7 0} {1 0}}
} -returnCodes error -result "snm: curve 1 is not single valued in the turned axes"

test rising-output-second "a rising output of inverter 2 is refused too" -body {
    snm::squares {{0 1} {0.5 1} {0.7 0} {1 0}} {{0 1} {0.2 1} {0.4 0.2} {0.5 0.5} {0.6 0} {1 0}}
} -returnCodes error -result "snm: curve 2 is not single valued in the turned axes"

test short-curve "a curve of one point is refused" -body {
    snm::squares {{0 1}} {{0 1} {1 0}}
} -returnCodes error -result "snm: curve 1 holds fewer than two points"

test garbled-point "a point that is not two numbers is refused" -body {
    snm::squares {{0 1} {1 0}} {{0 1} {0.5 x} {1 0}}
} -returnCodes error -result "snm: curve 2 has a point that is not two numbers: {0.5 x}"

# Curve files
test curve-read "a curve file gives its points in order" -body {
    snm::read_curve [case hand_inverter2.txt]
} -result {{0 1} {0.5 1} {0.7 0} {1 0}}

test curve-missing "a missing curve file is refused" -body {
    snm::read_curve [case no_such_curve.txt]
} -returnCodes error -match glob -result "snm: */no_such_curve.txt is missing"

test curve-word "a curve line with a word is refused" -body {
    snm::read_curve [case curve_word.txt]
} -returnCodes error -match glob -result "snm: */curve_word.txt line 3 is not two numbers: '1.00000000e-03  abc'"

test curve-three-columns "a curve line of three columns is refused" -body {
    snm::read_curve [case curve_three_columns.txt]
} -returnCodes error -match glob -result "snm: */curve_three_columns.txt line 2 is not two numbers: *"

test curve-nan "a curve line with nan is refused" -body {
    snm::read_curve [case curve_nan.txt]
} -returnCodes error -match glob -result "snm: */curve_nan.txt line 2 is not two numbers: *"

test curve-falling-input "a curve whose input falls is refused" -body {
    snm::read_curve [case curve_falling_input.txt]
} -returnCodes error -match glob -result "snm: */curve_falling_input.txt line 3: the input does not rise"

test curve-one-point "a curve file of one point is refused" -body {
    snm::read_curve [case curve_one_point.txt]
} -returnCodes error -match glob -result "snm: */curve_one_point.txt holds fewer than two points"

test span-full "a sweep from 0 to VDD is accepted" -body {
    snm::check_span {{0 1.2} {0.6 0.6} {1.2 0}} 1.2 0.0005 inverter1.txt
} -result {}

test span-short "a sweep that stops one step early is refused" -body {
    snm::check_span {{0 1.2} {0.6 0.6} {1.1995 0}} 1.2 0.0005 inverter1.txt
} -returnCodes error -result "snm: inverter1.txt runs from 0 to 1.1995 V, not from 0 to 1.2 V"

# ngspice logs
test log-clean "the log of a clean run shows no problem" -body {
    snm::log_problem [snm::read_text [case ngspice_clean.txt]] [snm::defaults]
} -result {}

test log-warning "a warning in the log is a problem" -body {
    snm::log_problem [snm::read_text [case ngspice_warning.txt]] [snm::defaults]
} -result {Warning: singular matrix:  check node x1.snm_in1}

test log-error "an error in the log is a problem" -body {
    snm::log_problem [snm::read_text [case ngspice_error.txt]] [snm::defaults]
} -result {Error: no such vector v(out1)}

# Broken loop
test open-inverters "both inverters are found by their connections, q first" -body {
    dict get [opened bitcell_sl.spice] stages
} -result {{q qb X4 X5} {qb q X0 X7}}

test open-ports "the open cell takes the cell's ports, then each inverter's input and output" -body {
    lindex [split [dict get [opened bitcell_sl.spice] text] \n] 0
} -result {.subckt bitcell_sl_open WBL WBLB WWL RBL RWL SL VDD VSS snm_in1 qb snm_in2 q}

test open-gates "only the gates of the four inverter devices move" -body {
    set before [lrange [split [string map {"\n+" " "} [snm::read_text [case bitcell_sl.spice]]] \n] 2 end-2]
    set after [lrange [split [dict get [opened bitcell_sl.spice] text] \n] 1 end-2]
    set changed {}
    foreach old $before new $after {
        if {[regexp -all -inline {\S+} $old] ne [regexp -all -inline {\S+} $new]} {
            lappend changed $new
        }
    }
    list [llength $before] [llength $after] [join $changed \n]
} -result {11 11 {X0 VDD snm_in2 q VDD sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X4 qb snm_in1 VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X5 qb snm_in1 VSS VSS sg13_lv_nmos ad=81f pd=0.84u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X7 q snm_in2 VSS VSS sg13_lv_nmos ad=81f pd=0.84u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0}}

test open-no-pullup "a netlist without one pull-up is refused" -body {
    opened bitcell_sl_no_pullup.spice
} -returnCodes error -result "snm: the netlist has no pair of cross-coupled inverters (1 inverter found)"

test open-two-pullups "two pull-ups of one inverter are refused" -body {
    opened bitcell_sl_two_pullups.spice
} -returnCodes error -result "snm: more than one candidate inverter from q to qb: X4, X8, X5"

test open-garbled "a device line without its model is refused" -body {
    opened bitcell_sl_garbled.spice
} -returnCodes error -result "snm: cannot read the device line 'X5 qb q VSS VSS'"

test open-unknown-line "a line of an element that the reader does not know is refused" -body {
    opened bitcell_sl_diode.spice
} -returnCodes error -result "snm: cannot read the line 'D0 VSS q dantenna l=0.48u w=0.48u'"

test open-not-coupled "two inverters that do not drive each other are refused" -body {
    set text [string map {"X0 VDD qb q " "X0 VDD qb z " "X7 q qb " "X7 z qb "} \
        [snm::read_text [case bitcell_sl.spice]]]
    snm::open_loop $text [snm::defaults]
} -returnCodes error -result "snm: the two inverters are not cross-coupled"

test open-no-cell "a netlist without the cell is refused" -body {
    snm::open_loop [snm::read_text [case bitcell_sl.spice]] [dict replace [snm::defaults] cell bitcell_plain]
} -returnCodes error -result "snm: the netlist has no subcircuit bitcell_plain"

test open-missing "a missing netlist is refused" -body {
    opened no_such_netlist.spice
} -returnCodes error -match glob -result "snm: */no_such_netlist.spice is missing"

test open-net-taken "an input net that the cell already has is refused" -body {
    snm::open_loop [snm::read_text [case bitcell_sl.spice]] [dict replace [snm::defaults] inputs {snm_in1 rn}]
} -returnCodes error -result "snm: the cell already has a net rn"

# Deck
test deck-hold-state "the deck holds WWL at 0 V, the other ports at VDD, and sweeps both inputs" -body {
    set deck [snm::deck [snm::defaults] [opened bitcell_sl.spice] 1.08 header.spice open.spice]
    lmap line [split $deck \n] {
        if {![regexp {^(v|x1 |dc )} $line]} continue
        set line
    }
} -result {{vwbl wbl 0 dc 1.08} {vwblb wblb 0 dc 1.08} {vwwl wwl 0 dc 0} {vrbl rbl 0 dc 1.08} {vrwl rwl 0 dc 1.08} {vsl sl 0 dc 1.08} {vvdd vdd 0 dc 1.08} {vvss vss 0 dc 0} {vin1 in1 0 dc 0} {vin2 in2 0 dc 0} {x1 wbl wblb wwl rbl rwl sl vdd vss in1 out1 in2 out2 bitcell_sl_open} {dc vin1 0 1.08 0.0005} {dc vin2 0 1.08 0.0005}}

test deck-missing-port "hold levels that name a port the cell lacks are refused" -body {
    snm::deck [snm::defaults] [opened bitcell_sl_no_sl.spice] 1.2 header.spice open.spice
} -returnCodes error -result "snm: the cell has no port SL"

test deck-port-without-level "a port without a hold level is refused" -body {
    set settings [snm::defaults]
    dict unset settings levels RWL
    snm::deck $settings [opened bitcell_sl.spice] 1.2 header.spice open.spice
} -returnCodes error -result "snm: no hold level for the port RWL"

test deck-coarse-step "a sweep step over 1 mV is refused" -body {
    snm::deck [dict replace [snm::defaults] step_mv 2] [opened bitcell_sl.spice] 1.2 header.spice open.spice
} -returnCodes error -result "snm: the sweep step must be positive and at most 1 mV"

test deck-bad-vdd "a VDD that is not a number is refused" -body {
    snm::deck [snm::defaults] [opened bitcell_sl.spice] 1.2V header.spice open.spice
} -returnCodes error -result "snm: VDD must be a positive number of volts, not 1.2V"

cleanupTests
