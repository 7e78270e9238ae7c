# Layout procedures

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {rules.tcl magic.tcl bitcell.tcl} {
    source [file join $root layout $file]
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

test geometry-defaults "the default sizes are those of the first sizing" -body {
    set g [bitcell::geometry {}]
    list [dict get $g w_core] [dict get $g w_pu] [dict get $g w_mn5] \
        [dict get $g w_mn6] [dict get $g l]
} -result {300 300 500 500 130}

test geometry-read-width "a wider read device moves only the right edge" -body {
    set base [bitcell::geometry {}]
    set wide [bitcell::geometry {w_mn6 600}]
    list [expr {[dict get $wide x_right] - [dict get $base x_right]}] \
        [expr {[dict get $wide c_right] - [dict get $base c_right]}] \
        [expr {[dict get $wide height] - [dict get $base height]}]
} -result {100 0 0}

test geometry-read-narrow "a narrower MN5 keeps the read column of MN6" -body {
    set base [bitcell::geometry {}]
    set narrow [bitcell::geometry {w_mn5 150}]
    expr {[dict get $narrow x_right] == [dict get $base x_right]}
} -result 1

test geometry-core-width "a wider core column moves the strip and column C" -body {
    set base [bitcell::geometry {}]
    set wide [bitcell::geometry {w_core 400}]
    list [expr {[dict get $wide s_left] - [dict get $base s_left]}] \
        [expr {[dict get $wide c_right] - [dict get $base c_right]}]
} -result {100 200}

cleanupTests
