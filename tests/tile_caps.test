# Read line loads of a tile

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing lib study.tcl]
source [file join $root benches lib tile_deck.tcl]
source [file join $root sizing lib tile_caps.tcl]
set cases [file join $root tests cases tile_caps]
set outdir [file join $root build tests tile_caps]
file delete -force $outdir
file mkdir $outdir

# Helpers
proc case {name} {
    file join $::cases $name
}

# Read nets of a tile and its counts of each device kind
proc counted {file} {
    set tile [tile_deck::load [case $file]]
    set nets [lmap pair [tile_caps::nets $tile] {lindex $pair 1}]
    list $tile [tile_caps::kinds $tile $nets]
}

# Figures of a dict of nets to 0.001 fF
proc rounded {values {key {}}} {
    set result {}
    foreach net [lsort [dict keys $values]] {
        set value [dict get $values $net]
        if {$key ne ""} {
            set value [dict get $value $key]
        }
        lappend result $net [format %.3f $value]
    }
    return $result
}

# Numbers
test number-suffixes "a value with a scale suffix or an exponent" -body {
    lmap text {2f 0.3F 1.5e-15 .25p 1meg 7} {format %.4g [reduce::spice_number $text]}
} -result {2e-15 3e-16 1.5e-15 2.5e-13 1e+06 7}

foreach text {2x {} 1.2.3 f} {
    test number-garbled-[expr {$text eq "" ? "empty" : $text}] "a garbled value is an error" -body {
        reduce::spice_number $text
    } -returnCodes error -match glob -result "*is not a number"
}

# Read nets
test nets-order "each data RBL, the replica RBL, then each RWL" -body {
    tile_caps::nets [tile_deck::load [case array_sl_2x1.spice]]
} -result {{rbl rbl_0} {rbl_rep rbl_rep} {rwl rwl_0} {rwl rwl_1}}

# Wiring
test wiring-hand "coupling counts in full on both nets, and a capacitor within one net on neither" -body {
    # rbl_0 has 0.1 fF to rwl_1 and 2 fF to VSS, and its 5 fF between two
    # of its own pieces drops out. rbl_rep has 0.25 fF to rwl_0 and 1.5 fF
    # to node 0. rwl_0 adds 0.3 fF to rwl_1, and rwl_1 1.2 fF to VSS.
    rounded [tile_caps::wiring [tile_deck::load [case array_sl_2x1.spice]]]
} -result {0 1.500 rbl_0 2.100 rbl_rep 1.750 rwl_0 0.550 rwl_1 1.600 vss 3.200}

# Device kinds
test kinds-counts "devices are counted by model, parameters, the terminals on the net and the other levels" -body {
    lassign [counted array_sl_2x1.spice] tile result
    lassign $result known counts
    list [dict values $known] $counts
} -result {{k0 k1 k2 k3 k4 k5 k6 k7 k8} {rbl_0 {k0 1 k3 1 k4 1 k5 1 k6 1} rbl_rep {k0 2} rwl_0 {k1 2 k7 1 k8 1} rwl_1 {k2 1 k1 1 k7 1 k8 1}}}

test kinds-terminals "one diode-connected device is one kind with both its terminals" -body {
    lassign [counted array_sl_2x1.spice] tile result
    set known [lindex $result 0]
    lmap kind [dict keys $known] {lindex $kind 2}
} -result {drain gate gate source drain gate {drain gate} drain drain}

test kinds-levels "an MN6 with its source on the RBL is a kind of its own" -body {
    # The MN6 of row 0 has its drain on rbl_0 and that of row 1 its source
    lassign [counted array_sl_2x1.spice] tile result
    set known [lindex $result 0]
    lmap kind [lrange [dict keys $known] 1 2] {lrange $kind 2 3}
} -result {{gate {drain high source low}} {gate {drain low source high}}}

test level-nets "RBLs and VDD stand high, VSS low, other nets on the body rail" -body {
    lmap {model net} {sg13_lv_nmos rbl_3__label1xt0 sg13_lv_nmos rbl_rep sg13_lv_nmos VDD__label2xn4
        sg13_lv_pmos vss sg13_lv_nmos rwl_0 sg13_lv_pmos xd0_in_b sg13_lv_nmos xb0_0_rn} {
        tile_caps::level $model $net
    }
} -result {high high high low low high low}

test kinds-shared "a second tile adds only the kinds that are new" -body {
    lassign [counted array_sl_2x1.spice] tile result
    set known [lindex $result 0]
    set nets [lmap pair [tile_caps::nets $tile] {lindex $pair 1}]
    dict size [lindex [tile_caps::kinds $tile $nets $known] 0]
} -result 9

test kinds-body "a device with its body on a read line is an error" -body {
    counted body_on_rbl.spice
} -returnCodes error -match glob -result "*the body of X4 is on rbl_0"

# Totals
test totals-hand "wiring and devices add up to the total computed by hand" -body {
    # Kinds k0 to k8 at 1, 2, 3, 4, 5, 100, 6, 7 and 8 fF. rbl_0 has one
    # each of k0, k3, k4, k5 and k6 (116 fF) and 2.1 fF of wiring, rbl_rep
    # two k0 and 1.75 fF, rwl_0 two k1, k7 and k8 (19 fF) and 0.55 fF, and
    # rwl_1 one each of k1, k2, k7 and k8 (20 fF) and 1.6 fF.
    lassign [counted array_sl_2x1.spice] tile result
    set counts [lindex $result 1]
    set capacitances {c_k0 1 c_k1 2 c_k2 3 c_k3 4 c_k4 5 c_k5 100 c_k6 6 c_k7 7 c_k8 8}
    rounded [tile_caps::totals $tile [tile_caps::wiring $tile] $counts $capacitances] total
} -result {rbl_0 118.100 rbl_rep 3.750 rwl_0 19.550 rwl_1 21.600}

test totals-missing-kind "a kind without its capacitance is an error" -body {
    lassign [counted array_sl_2x1.spice] tile result
    tile_caps::totals $tile [tile_caps::wiring $tile] [lindex $result 1] {c_k0 1 c_k1 2}
} -returnCodes error -match glob -result "*no capacitance of the device kind k3"

test totals-missing-net "a tile with no element on a read line is an error" -body {
    lassign [counted no_rwl_1.spice] tile result
    tile_caps::totals $tile [tile_caps::wiring $tile] [lindex $result 1] \
        {c_k0 1 c_k1 2 c_k2 3 c_k3 4 c_k4 5 c_k5 100 c_k6 6 c_k7 7 c_k8 8}
} -returnCodes error -match glob -result "*has no net rwl_1"

# Unreadable netlists
foreach {name file message} {
    missing nokit.spice "no tile netlist *nokit.spice"
    garbled-device garbled_device.spice "*cannot read the device line*"
    no-ends no_ends.spice "*has no .ends"
    garbled-value garbled_value.spice "*2x*is not a number"
} {
    test netlist-$name "a netlist that cannot be read is an error ($name)" -body {
        lassign [counted $file] tile
        tile_caps::wiring $tile
    } -returnCodes error -match glob -result $message
}

test netlist-schematic "a schematic tile is no extraction" -body {
    set file [file join $outdir array_sl_2x1.spice]
    set channel [open $file w]
    puts -nonewline $channel [tile_netlist::netlist sl 2 1]
    close $channel
    tile_caps::wiring [tile_deck::load $file]
} -returnCodes error -match glob -result "*is a schematic, not an extraction"

# Worst net
test worst-order-1 "the net farthest from the reference, in one order" -body {
    tile_caps::worst {{rbl_0 100.0} {rbl_1 110.0}} 100.0
} -result {rbl_1 110.0 10.0}

test worst-order-2 "the net farthest from the reference, in the other order" -body {
    tile_caps::worst {{rbl_0 110.0} {rbl_1 100.0}} 100.0
} -result {rbl_0 110.0 10.0}

test worst-below "a net below the reference is farther than one above it" -body {
    tile_caps::worst {{rwl_0 103.0} {rwl_1 94.0}} 100.0
} -result {rwl_1 94.0 -6.0}

test worst-tie "the first net keeps its place on a tie" -body {
    tile_caps::worst {{rbl_0 105.0} {rbl_1 95.0}} 100.0
} -result {rbl_0 105.0 5.0}

foreach {name entries reference message} {
    word {{rbl_0 abc}} 100.0 "*the capacitance of rbl_0 is not a number*"
    nan {{rbl_0 NaN}} 100.0 "*the capacitance of rbl_0 is not a number*"
    short {{rbl_0}} 100.0 "*is not two elements"
    empty {} 100.0 "*no entries"
    reference {{rbl_0 100.0}} 0 "*the reference 0 is not a positive number"
} {
    test worst-garbled-$name "a garbled entry or reference is an error ($name)" -body {
        tile_caps::worst $entries $reference
    } -returnCodes error -match glob -result $message
}

test mean-hand "the mean of the reference tile's nets" -body {
    tile_caps::mean {100.0 110.0 120.0}
} -result 110.0

# Verdict just inside and just past 5%, either sign
test verdict-limit "5% meets, 5.01% misses, either sign" -body {
    set inside [lindex [tile_caps::worst {{rbl_0 105.0}} 100.0] 2]
    set past [lindex [tile_caps::worst {{rbl_0 105.01}} 100.0] 2]
    list [tile_caps::verdict $inside] [tile_caps::verdict -$inside] \
        [tile_caps::verdict $past] [tile_caps::verdict -$past]
} -result {met met missed missed}

test verdict-word "a difference that is not a number is an error" -body {
    tile_caps::verdict abc
} -returnCodes error -match glob -result "*is not a number"

# Comparisons
test comparison-tiles "8x8 tiles compare their RBLs, the 16x4 tile its RWLs, 16x16 tiles nothing" -body {
    lmap spec {{sl 8 8} {plain 8 8} {sl 16 4} {sl 16 16}} {
        lassign $spec variant rows columns
        tile_caps::comparison [dict create name array_${variant}_${rows}x$columns \
            variant $variant rows $rows columns $columns]
    }
} -result {{array_sl_16x16 {rbl rbl_rep}} {array_plain_16x16 {rbl rbl_rep}} {array_sl_16x16 rwl} {}}

# Comparison of a smaller tile with its reference
# The reference's three data RBLs average 110 fF, and its replica RBL is 500 fF
proc compared {rbl kind} {
    set reference {rows 4 columns 3}
    set reference_totals {rbl_0 {total 100.0} rbl_1 {total 110.0} rbl_2 {total 120.0} rbl_rep {total 500.0}
        rwl_0 {total 50.0} rwl_1 {total 50.0} rwl_2 {total 50.0} rwl_3 {total 50.0}}
    set totals [dict create rbl_0 [list total [lindex $rbl 0]] rbl_1 [list total [lindex $rbl 1]] \
        rbl_rep {total 520.0} rwl_0 {total 52.0} rwl_1 {total 47.0}]
    lassign [tile_caps::compare {rows 2 columns 2} $totals $reference $reference_totals $kind] net value mean pct
    list $net $value $mean [format %.2f $pct]
}

test compare-order-1 "the worst data RBL against the reference's mean, in one order" -body {
    compared {104.0 118.0} rbl
} -result {rbl_1 118.0 110.0 7.27}

test compare-order-2 "the worst data RBL against the reference's mean, in the other order" -body {
    compared {118.0 104.0} rbl
} -result {rbl_0 118.0 110.0 7.27}

test compare-replica "the replica RBL against the reference's replica RBL" -body {
    compared {104.0 118.0} rbl_rep
} -result {rbl_rep 520.0 500.0 4.00}

test compare-rwl "the worst RWL, below the reference" -body {
    compared {104.0 118.0} rwl
} -result {rwl_1 47.0 50.0 -6.00}

test compare-missing "a line without its total is an error" -body {
    tile_caps::compare {rows 2 columns 2} {rbl_0 {total 1.0}} {rows 2 columns 2} {rbl_0 {total 1.0}} rbl
} -returnCodes error -match glob -result "*no total of rbl_1"

# Device capacitance against C_ox W L
# The model sg13g2_lv_nmos_psp in sg13g2_moslv_parm.lib has toxo = 2.2404 nm
# times sg13g2_lv_nmos_toxo, 1.0 at tt, and epsroxo = 3.9.
test devices-load-gate "the 3.5/3.0 um gate at VDD lies within 0.75 to 0.9 of C_ox W L" -body {
    lassign [counted array_sl_2x1.spice] tile result
    lassign [tile_caps::deck [lindex $result 0] [sim::corner tt]] deck names
    set capacitances [sim::run [file join $outdir devices] devices $deck $names]
    set oxide [expr {3.9 * 8.8541878e-12 / 2.2404e-9 * 1e3}]
    set ratio [expr {[dict get $capacitances c_k5] / ($oxide * 3.5 * 3.0)}]
    sim::say tile_caps "load gate [format %.2f [dict get $capacitances c_k5]] fF, C_ox W L\
        [format %.2f [expr {$oxide * 3.5 * 3.0}]] fF, ratio [format %.3f $ratio]"
    expr {$ratio > 0.75 && $ratio < 0.9}
} -result 1

# Script
foreach {name arguments message} {
    missing {nokit.spice} "*no tile netlist*nokit.spice*"
    garbled {garbled_value.spice} "*2x*is not a number*"
} {
    test script-$name "the script exits non-zero on an unreadable netlist ($name)" -body {
        set command [list tclsh [file join $root sizing tile_caps.tcl] {*}[lmap file $arguments {case $file}]]
        list [catch {exec {*}$command 2>@1} output] [string match $message $output]
    } -result {1 1}
}

cleanupTests
