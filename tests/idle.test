# Idle stress study library

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing lib study.tcl]
source [file join $root sizing lib idle.tcl]
set cases [file join $root tests cases idle]

# Helpers
proc read_text {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Device line of a netlist by its instance name
proc device_line {text name} {
    foreach line [split $text \n] {
        if {[lindex [regexp -all -inline {\S+} $line] 0] eq $name} {
            return $line
        }
    }
    error "no device $name"
}

# Resize one fixture and return the lines of its two read devices
proc resized {file mn5_w mn6_w} {
    set text [idle::resize [read_text [file join $::cases $file]] $mn5_w $mn6_w]
    list [device_line $text X1] [device_line $text X2]
}

# Cells of a probe column from rows of {q sl rn} in mV
proc column_values {rows} {
    set values {}
    set r 0
    foreach row $rows {
        lassign $row q sl rn
        dict set values q_mv_$r $q
        dict set values sl_mv_$r $sl
        dict set values rn_mv_$r $rn
        incr r
    }
    return $values
}

# Netlist edit
# MN5 0.6 to 1.2 um: ratio 2, change +0.6 um, so ad 200f to 0.4p, as 300f
# to 0.6p, pd 1.3 to 2.5 um and ps 2.4 to 3.6 um.
# MN6 0.8 to 0.5 um: ratio 0.625, change -0.3 um, so ad 0.28p to 0.175p,
# as 0.18p to 0.1125p, pd 2.2 to 1.6 um and ps 1.2 to 0.6 um.
test resize-mn5 "MN5 gets its width, areas scaled and perimeters lengthened, MN6 kept" -body {
    resized bitcell_sl.spice 1.2 {}
} -result {{X1 rn q SL VSS sg13_lv_nmos ad=0.4p pd=2.5u as=0.6p ps=3.6u w=1.2u l=0.13u pre_layout=0} {X2 RBL RWL rn VSS sg13_lv_nmos ad=0.28p pd=2.2u as=0.18p ps=1.2u w=0.8u l=0.13u pre_layout=0}}

test resize-mn6 "MN6 gets its width, areas scaled and perimeters shortened, MN5 kept" -body {
    resized bitcell_sl.spice {} 0.5
} -result {{X1 rn q SL VSS sg13_lv_nmos ad=200f pd=1.3u as=300f ps=2.4u w=0.6u l=0.13u pre_layout=0} {X2 RBL RWL rn VSS sg13_lv_nmos ad=0.175p pd=1.6u as=0.1125p ps=0.6u w=0.5u l=0.13u pre_layout=0}}

test resize-both "both devices are resized at once" -body {
    resized bitcell_sl.spice 1.2 0.5
} -result {{X1 rn q SL VSS sg13_lv_nmos ad=0.4p pd=2.5u as=0.6p ps=3.6u w=1.2u l=0.13u pre_layout=0} {X2 RBL RWL rn VSS sg13_lv_nmos ad=0.175p pd=1.6u as=0.1125p ps=0.6u w=0.5u l=0.13u pre_layout=0}}

test resize-flipped "devices extracted the other way round are found and keep their own drain and source figures" -body {
    resized bitcell_sl_flipped.spice 1.2 0.5
} -result {{X1 SL q rn VSS sg13_lv_nmos ad=0.6p pd=3.6u as=0.4p ps=2.5u w=1.2u l=0.13u pre_layout=0} {X2 rn RWL RBL VSS sg13_lv_nmos ad=0.1125p pd=0.6u as=0.175p ps=1.6u w=0.5u l=0.13u pre_layout=0}}

test resize-others-kept "every other line is kept as it was" -body {
    set before [split [read_text [file join $cases bitcell_sl.spice]] \n]
    set after [split [idle::resize [read_text [file join $cases bitcell_sl.spice]] 1.2 0.5] \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed [lindex $old 0]
        }
    }
    list [llength $before] [llength $after] $changed
} -result {12 12 {X1 X2}}

test resize-none "no widths give the netlist back unchanged" -body {
    set text [read_text [file join $cases bitcell_sl.spice]]
    expr {[idle::resize $text {} {}] eq $text}
} -result 1

test resize-no-mn5 "a netlist without MN5 is refused" -body {
    idle::resize [read_text [file join $cases bitcell_sl_no_mn5.spice]] 1.2 {}
} -returnCodes error -match glob -result "*has no MN5*"

test resize-no-mn5-unchanged "a netlist without MN5 is refused even when only MN6 is resized" -body {
    idle::resize [read_text [file join $cases bitcell_sl_no_mn5.spice]] {} 0.5
} -returnCodes error -match glob -result "*has no MN5*"

test resize-no-mn6 "a netlist without MN6 is refused" -body {
    idle::resize [read_text [file join $cases bitcell_sl_no_mn6.spice]] 1.2 {}
} -returnCodes error -match glob -result "*has no MN6*"

test resize-garbled "a device line without its model and sizes is refused" -body {
    idle::resize [read_text [file join $cases bitcell_sl_garbled.spice]] 1.2 {}
} -returnCodes error -match glob -result "*garbled device line 'X2 RBL RWL rn'*"

test resize-no-width "an MN5 without a width is refused" -body {
    idle::resize [read_text [file join $cases bitcell_sl_no_width.spice]] 1.2 {}
} -returnCodes error -match glob -result "*MN5 has no w to replace*"

test resize-width-word "an MN6 whose width is a word is refused" -body {
    idle::resize [read_text [file join $cases bitcell_sl_width_word.spice]] {} 0.5
} -returnCodes error -match glob -result "*MN6 has a w it cannot replace*"

test resize-two-mn5 "a netlist with two devices that connect as MN5 is refused" -body {
    idle::resize [read_text [file join $cases bitcell_sl_two_mn5.spice]] 1.2 {}
} -returnCodes error -match glob -result "*2 devices of the netlist connect as MN5*"

test resize-bad-width "a width that is not a positive number is refused" -body {
    list [catch {idle::resize [read_text [file join $cases bitcell_sl.spice]] wide {}} message] $message \
        [catch {idle::resize [read_text [file join $cases bitcell_sl.spice]] {} 0} message] $message
} -match glob -result {1 {*MN5 must be a positive number of um, not wide} 1 {*MN6 must be a positive number of um, not 0}}

test number-scales "values with and without scale letters are read" -body {
    lmap value {57f 0.102p 1.28u 3e-13 2} {format %.4g [idle::number $value]}
} -result {5.7e-14 1.02e-13 1.28e-06 3e-13 2}

test number-word "a value that is not a number is refused" -body {
    idle::number 1.2.3u
} -returnCodes error -match glob -result "*1.2.3u is not a number*"

# Gate stress
test vgs-sl-lower "with SL below the read node, the stress is taken from SL" -body {
    format %.2f [idle::vgs 1200.0 1150.0 1180.0]
} -result 50.00

test vgs-rn-lower "with the read node below SL, the stress is taken from the read node" -body {
    format %.2f [idle::vgs 1200.0 1199.9 1131.98]
} -result 68.02

test vgs-negative "a gate below both SL and the read node gives a negative stress" -body {
    format %.2f [idle::vgs 1199.99 1200.0 1200.0]
} -result -0.01

test worst-second "the worst cell is found when it comes second" -body {
    idle::worst [column_values {{1200 1200 1170} {1200 1200 1140}}] 2
} -result {60 1 1200 1200 1140}

test worst-first "the worst cell is found when it comes first" -body {
    idle::worst [column_values {{1200 1200 1140} {1200 1200 1170}}] 2
} -result {60 0 1200 1200 1140}

test worst-mixed "the worst cell is found when one cell's SL and another's read node is the lower" -body {
    idle::worst [column_values {{1200 1160 1190} {1200 1195 1170} {1200 1199 1180}}] 3
} -result {40 0 1200 1160 1190}

test worst-tie "on a tie the first cell is kept" -body {
    lindex [idle::worst [column_values {{1200 1200 1150} {1200 1200 1150}}] 2] 1
} -result 0

test worst-verdict "a worst cell just past 50 mV is missed and one at 50 mV is met" -body {
    set past [lindex [idle::worst [column_values {{1200 1200 1160} {1200 1200 1149.99}}] 2] 0]
    set at [lindex [idle::worst [column_values {{1200 1200 1160} {1200 1200 1150}}] 2] 0]
    list [study::verdict $past 50.0 max] [study::verdict $at 50.0 max]
} -result {missed met}

test worst-missing "a missing figure is refused" -body {
    idle::worst [dict remove [column_values {{1200 1200 1160} {1200 1200 1150}}] rn_mv_1] 2
} -returnCodes error -match glob -result "*no figure rn_mv_1*"

test worst-word "a figure that is not a number is refused" -body {
    idle::worst [dict replace [column_values {{1200 1200 1160}}] sl_mv_0 abc] 1
} -returnCodes error -match glob -result "*sl_mv_0 is not a number: abc*"

test worst-nan "a figure of nan is refused" -body {
    idle::worst [dict replace [column_values {{1200 1200 1160}}] q_mv_0 nan] 1
} -returnCodes error -match glob -result "*q_mv_0 is not a number: nan*"

test worst-no-rows "a column of no rows is refused" -body {
    idle::worst {} 0
} -returnCodes error -match glob -result "*rows must be a whole number of at least 1*"

# Drawn box
# build_good.txt has the box -0.15 -0.145 1.33 5.23, so 1.48 x 5.375 um
test bbox-good "the area is the width times the height of the printed box" -body {
    format %.3f [idle::bbox_area [read_text [file join $cases build_good.txt]]]
} -result 7.955

test bbox-missing "a log without a bbox line is refused" -body {
    idle::bbox_area [read_text [file join $cases build_no_bbox.txt]]
} -returnCodes error -match glob -result "*no bbox line*"

test bbox-short "a bbox line with three numbers is refused" -body {
    idle::bbox_area [read_text [file join $cases build_garbled.txt]]
} -returnCodes error -match glob -result "*garbled bbox line*"

test bbox-word "a bbox line with a word for a number is refused" -body {
    idle::bbox_area [read_text [file join $cases build_word.txt]]
} -returnCodes error -match glob -result "*garbled bbox line*"

test bbox-twice "a log with two bbox lines is refused" -body {
    set text [read_text [file join $cases build_good.txt]]
    idle::bbox_area "$text$text"
} -returnCodes error -match glob -result "*2 bbox lines*"

# Choice of remedy
test choose-one "the only remedy that meets the bound is chosen" -body {
    idle::choose {{wide 177.4 8.547 0} {narrow 181.1 7.955 0} {rwl_high 11.6 7.955 1752}} 50
} -result rwl_high

test choose-area "of two remedies that meet the bound the smaller cell is chosen" -body {
    idle::choose {{wide 30 8.547 0} {rwl_high 11.6 7.955 1752}} 50
} -result rwl_high

test choose-energy "of two remedies of the same area the one of less energy is chosen" -body {
    idle::choose {{rwl_high 11.6 7.955 1752} {narrow 40 7.955 0}} 50
} -result narrow

test choose-none "no remedy that meets the bound gives an empty choice" -body {
    idle::choose {{wide 177.4 8.547 0} {narrow 50.01 7.955 0}} 50
} -result {}

test choose-garbled "a candidate with a word for a figure is refused" -body {
    idle::choose {{wide high 8.547 0}} 50
} -returnCodes error -match glob -result "*candidate wide has a value that is not a number*"

cleanupTests
