# Layout procedures

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {rules.tcl magic.tcl bitcell.tcl array.tcl cells/tap_row.tcl} {
    source [file join $root layout $file]
}

# Record the boxes that the drawing procedures set, in place of Magic
namespace eval magic {
    variable boxes {}
}
proc magic::box {command args} {
    variable boxes
    lappend boxes [lmap v $args {expr {[string trimright $v i] * 5}}]
}
proc paint {layer} {}
proc drawn {script} {
    set magic::boxes {}
    uplevel 1 $script
    return $magic::boxes
}

test setbox-grid "a coordinate off the 5 nm grid is refused" -body {
    draw::setbox 0 0 12 10
} -returnCodes error -match glob -result "*off the 5 nm grid*"

test rect-empty "an empty rectangle is refused" -body {
    draw::rect metal1 100 0 100 50
} -returnCodes error -match glob -result "*empty metal1*"

test variant-unknown "a variant other than sl and plain is refused" -body {
    bitcell::draw nokit
} -returnCodes error -match glob -result "*unknown variant nokit*"

test geometry-defaults "the default sizes are those of the read scheme study" -body {
    set g [bitcell::geometry {}]
    list [dict get $g w_core] [dict get $g w_pu] [dict get $g w_mn5] \
        [dict get $g w_mn6] [dict get $g l]
} -result {300 300 800 800 130}

test geometry-read-width "a wider read device moves only the right edge" -body {
    set base [bitcell::geometry {}]
    set wide [bitcell::geometry {w_mn6 900}]
    list [expr {[dict get $wide x_right] - [dict get $base x_right]}] \
        [expr {[dict get $wide c_right] - [dict get $base c_right]}] \
        [expr {[dict get $wide height] - [dict get $base height]}]
} -result {100 0 0}

test geometry-read-narrow "a narrower MN5 keeps the read column of MN6" -body {
    set base [bitcell::geometry {}]
    set narrow [bitcell::geometry {w_mn5 150}]
    expr {[dict get $narrow x_right] == [dict get $base x_right]}
} -result 1

test geometry-core-width "a wider core column keeps column A on its line and moves the strip and column C" -body {
    set base [bitcell::geometry {}]
    set wide [bitcell::geometry {w_core 400}]
    list [expr {[dict get $wide a_mid] - [dict get $base a_mid]}] \
        [expr {[dict get $wide s_left] - [dict get $base s_left]}] \
        [expr {[dict get $wide c_right] - [dict get $base c_right]}]
} -result {0 50 150}

test geometry-pitch "the default pitch is 1.18 um along the bitlines by 5.08 um across" -body {
    set g [bitcell::geometry {}]
    list [dict get $g height] [dict get $g width]
} -result {1180 5080}

test geometry-rails "the WBL line keeps one Metal2 space from the VSS rail on the edge" -body {
    set g [bitcell::geometry {}]
    expr {[dict get $g x_wbl] - 2 * [dict get $g rail_half]}
} -result 210

test frame-transpose "the transposed frame swaps x and y" -body {
    drawn {
        draw::within [draw::transpose] {
            draw::rect metal1 100 200 300 700
        }
    }
} -result {{200 100 700 300}}

test frame-nested "frames compose from the outside in" -body {
    drawn {
        draw::within [draw::move 1000 0] {
            draw::within [draw::flip_y 500] {
                draw::rect metal1 0 100 50 200
            }
        }
    }
} -result {{1000 300 1050 400}}

test frame-mirrored-column "an odd column is mirrored about its left edge" -body {
    drawn {
        draw::within [array::column_frame 1 4780] {
            draw::rect metal2 -100 0 100 1180
        }
    }
} -result {{9460 0 9660 1180}}

test frame-restored "a failing drawing leaves the outer frame in place" -body {
    catch {
        draw::within [draw::transpose] {
            draw::rect metal1 10 0 10 5
        }
    }
    drawn {
        draw::rect metal1 0 0 10 20
    }
} -result {{0 0 10 20}}

test cell-names-once "each block port is labelled on one cell only" -body {
    set texts {}
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 3} {incr c} {
            dict for {net text} [array::cell_names sl $r $c] {
                if {$text ne ""} {
                    lappend texts $text
                }
            }
        }
    }
    list [llength $texts] [llength [lsort -unique $texts]]
} -result {21 21}

test cell-names-plain "the plain twin labels no SL" -body {
    dict get [array::cell_names plain 0 0] SL
} -result {}

test block-odd-rows "a block must hold whole row pairs" -body {
    array::block sl 3 3
} -returnCodes error -match glob -result "*no block of row pairs*"

test block-tap-split "a tap row may not split a row pair" -body {
    array::block sl 4 3 {} 3
} -returnCodes error -match glob -result "*splits a row pair*"

test tie-too-short "a tie too short for one contact is refused" -body {
    tap_row::contacts psc 0 250 0
} -returnCodes error -match glob -result "*holds no contact*"

test tie-contacts "a tie holds evenly spaced contacts inside its ends" -body {
    set boxes [drawn {set ends [tap_row::contacts psc 0 1200 0]}]
    list $ends [lmap box [lsearch -all -inline -index 2 $boxes *] {lindex $box 0}]
} -result {{70 1130} {120 70 520 470 920 870}}

cleanupTests
