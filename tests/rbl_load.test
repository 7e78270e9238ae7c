# RBL load capacitor

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {sizing/lib/sim.tcl layout/rules.tcl layout/magic.tcl layout/bitcell.tcl layout/fet.tcl
        layout/cells/rbl_load.tcl} {
    source [file join $root $file]
}
set cases [file join $root tests cases rbl_load]
set outdir [file join $root build tests rbl_load]
set netlist [file join $root netlist rbl_load.spice]

# Record the shapes and labels that the drawing procedures make, in place of Magic
namespace eval magic {
    variable box {}
    variable shapes {}
    variable labels {}
}
proc magic::box {command args} {
    variable box
    set box [lmap v $args {expr {[string trimright $v i] * 5}}]
}
proc magic::label {name args} {
    variable labels
    variable box
    lappend labels [list $name {*}$box]
}
proc paint {layer} {
    lappend ::magic::shapes [list $layer {*}$::magic::box]
}
proc port {args} {}
proc drawn {script} {
    set magic::shapes {}
    set magic::labels {}
    uplevel 1 $script
    return [list $magic::shapes $magic::labels]
}

# Gate oxide capacitance of sg13_lv_nmos at tt in fF per um2
# The model sg13g2_lv_nmos_psp in sg13g2_moslv_parm.lib (under
# $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models) has toxo = 2.2404 nm times
# sg13g2_lv_nmos_toxo, which the section mos_tt of cornerMOSlv.lib sets to
# 1.0, and epsroxo = 3.9.
proc oxide_ff_per_um2 {} {
    set toxo 2.2404e-9
    set epsroxo 3.9
    set eps0 8.8541878e-12
    return [expr {$epsroxo * $eps0 / $toxo * 1e3}]
}

# Hand estimate C_ox W L of the drawn capacitor in fF
proc hand_ff {} {
    set sizes [rbl_load::defaults]
    set area [expr {[dict get $sizes w] * [dict get $sizes l] * 1e-6}]
    return [expr {[oxide_ff_per_um2] * $area}]
}

# Ratio of a simulated capacitance to the hand estimate, refused outside 0.7 to 1.4
proc checked_ratio {simulated hand} {
    foreach value [list $simulated $hand] {
        if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
            error "checked_ratio: [list $value] is not a number"
        }
    }
    if {$hand <= 0} {
        error "checked_ratio: the hand estimate $hand fF is not positive"
    }
    set ratio [expr {$simulated / $hand}]
    if {$ratio < 0.7 || $ratio > 1.4} {
        error "checked_ratio: [format %.2f $simulated] fF is [format %.3f $ratio] of the hand estimate, outside 0.7 to 1.4"
    }
    return $ratio
}

# Capacitance of a netlist's rbl_load in fF at tt at each RBL level in V
# An AC source on RBL gives the current at 1 MHz, with VSS at 0 V.
proc capacitance {netlist levels} {
    global outdir
    if {![file exists $netlist]} {
        error "capacitance: no netlist $netlist"
    }
    set lines [list "RBL load capacitance" [sim::header [sim::corner tt]] ".include $netlist" \
        "vrbl rbl 0 dc [lindex $levels 0] ac 1" "vss vss 0 dc 0" "xload rbl vss rbl_load" .control]
    set names {}
    foreach level $levels {
        set name c_[format %.0f [expr {1000 * $level}]]_ff
        lappend lines "alter vrbl dc = $level" "ac lin 1 1e6 1e6" \
            "let $name = -imag(i(vrbl)) / (2 * pi * 1e6) * 1e15" "print $name"
        lappend names $name
    }
    lappend lines .endc .end
    sim::say rbl_load "AC run of [file tail $netlist] at tt, RBL at [join $levels { and }] V"
    return [sim::run [file join $outdir [file rootname [file tail $netlist]]] capacitance \
        [join $lines \n] $names]
}

# Geometry
set geometry [bitcell::geometry {}]

test geometry-rbl-through "RBL runs on Metal2 on the bitcell's RBL track from the lower to the upper edge" -body {
    lassign [drawn {rbl_load::draw}] shapes labels
    set x [dict get $geometry d_mid]
    set top [tcl::mathfunc::max {*}[lmap shape $shapes {lindex $shape 4}]]
    set through [lsearch -all -inline -exact $shapes \
        [list metal2 [expr {$x - 100}] 0 [expr {$x + 100}] $top]]
    list [llength $through] [lsearch -inline -index 0 $labels RBL]
} -result [list 1 [list RBL [dict get $geometry d_mid] 2085 [dict get $geometry d_mid] 2085]]

test geometry-column "every shape lies within one column pitch, and no Metal2 comes within a Metal2 space of the VDD track" -body {
    lassign [drawn {rbl_load::draw}] shapes
    set width [dict get $geometry width]
    set low [expr {[dict get $geometry x_vdd] - 100 - $rules::m2_space}]
    set high [expr {[dict get $geometry x_vdd] + 100 + $rules::m2_space}]
    set wrong {}
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        if {$x0 < 0 || $x1 > $width || ($layer eq "metal2" && $x1 > $low && $x0 < $high)} {
            lappend wrong $shape
        }
    }
    set wrong
} -result {}

test geometry-too-long "a gate too long to fit beside the tie is refused" -body {
    rbl_load::draw {l 4500}
} -returnCodes error -match glob -result "*does not fit beside the tie*"

test geometry-short-gate "a gate too short for two gate contacts is refused" -body {
    rbl_load::draw {l 500}
} -returnCodes error -match glob -result "*500 nm holds fewer than two gate contacts*"

# Ratio check
test ratio-low "a capacitance just under 0.7 of the estimate is refused" -body {
    checked_ratio 69.9 100.0
} -returnCodes error -match glob -result "*0.699 of the hand estimate*"

test ratio-high "a capacitance just over 1.4 of the estimate is refused" -body {
    checked_ratio 140.1 100.0
} -returnCodes error -match glob -result "*1.401 of the hand estimate*"

test ratio-inside "capacitances at 0.7 and 1.4 of the estimate pass" -body {
    list [checked_ratio 70.0 100.0] [checked_ratio 140.0 100.0]
} -result {0.7 1.4}

test ratio-word "a capacitance that is not a number is refused" -body {
    checked_ratio nan 100.0
} -returnCodes error -match glob -result "*nan*is not a number*"

# Capacitance of the hand-written netlist
test capacitance-netlist "the netlist's capacitance at tt lies within 0.7 to 1.4 of C_ox W L at RBL 1.2 V and 0.6 V" -body {
    set values [capacitance $netlist {1.2 0.6}]
    set hand [hand_ff]
    sim::say rbl_load "C_ox [format %.2f [oxide_ff_per_um2]] fF/um2, hand estimate [format %.2f $hand] fF"
    set ratios {}
    foreach name {c_1200_ff c_600_ff} {
        set ratio [checked_ratio [dict get $values $name] $hand]
        sim::say rbl_load "$name = [format %.2f [dict get $values $name]], ratio [format %.3f $ratio]"
        lappend ratios [expr {$ratio > 0}]
    }
    set ratios
} -result {1 1}

test capacitance-garbled "a netlist cut short stops the run" -body {
    capacitance [file join $cases rbl_load_garbled.spice] {1.2 0.6}
} -returnCodes error -match glob -result "*ngspice failed*rbl_load_garbled*"

test capacitance-missing "a missing netlist stops the run" -body {
    capacitance [file join $cases nokit.spice] {1.2 0.6}
} -returnCodes error -match glob -result "*no netlist*nokit.spice*"

cleanupTests
