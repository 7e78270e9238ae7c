# RBL load capacitor

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {sizing/lib/sim.tcl layout/rules.tcl layout/magic.tcl layout/bitcell.tcl layout/fet.tcl
        layout/cells/rbl_load.tcl netlist/tile.tcl} {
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

# Gate oxide capacitance at tt in fF per um2 of type n or p
# The models sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp in
# sg13g2_moslv_parm.lib (under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models)
# have toxo = 2.2404 nm times sg13g2_lv_nmos_toxo and 1.9704 nm times
# sg13g2_lv_pmos_toxo, which the section mos_tt of cornerMOSlv.lib sets to
# 1.0, and epsroxo = 3.9.
proc oxide_ff_per_um2 {type} {
    set toxo [dict get {n 2.2404e-9 p 1.9704e-9} $type]
    set epsroxo 3.9
    set eps0 8.8541878e-12
    return [expr {$epsroxo * $eps0 / $toxo * 1e3}]
}

# Hand estimate C_ox W L in fF of a device of type n or p with its sizes in nm
proc hand_ff {type w l} {
    return [expr {[oxide_ff_per_um2 $type] * $w * $l * 1e-6}]
}

# Ratio of a simulated capacitance to the hand estimate, refused outside low to high
proc checked_ratio {simulated hand {low 0.7} {high 1.4}} {
    foreach value [list $simulated $hand] {
        if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
            error "checked_ratio: [list $value] is not a number"
        }
    }
    if {$hand <= 0} {
        error "checked_ratio: the hand estimate $hand fF is not positive"
    }
    set ratio [expr {$simulated / $hand}]
    if {$ratio < $low || $ratio > $high} {
        error "checked_ratio: [format %.2f $simulated] fF is [format %.3f $ratio] of the hand estimate, outside $low to $high"
    }
    return $ratio
}

# Capacitance of a netlist's load cell in fF at tt at each RBL level in V
# An AC source on RBL gives the current at 1 MHz. The cell's second port is
# its rail, at 0 V for rbl_load's VSS and at the supply for the replica
# load's VDD.
proc capacitance {netlist levels {cell rbl_load} {rail 0}} {
    global outdir
    if {![file exists $netlist]} {
        error "capacitance: no netlist $netlist"
    }
    set lines [list "RBL load capacitance" [sim::header [sim::corner tt]] ".include $netlist" \
        "vrbl rbl 0 dc [lindex $levels 0] ac 1" "vrail rail 0 dc $rail" "xload rbl rail $cell" .control]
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

# Write a replica column's load capacitor as the tile netlist writes it, in a subcircuit of its own
proc replica_netlist {} {
    global outdir
    file mkdir $outdir
    set file [file join $outdir replica_load.spice]
    set channel [open $file w]
    puts $channel "* Replica load capacitor, as netlist/tile.tcl writes it\n"
    puts $channel ".subckt replica_load RBL_REP VDD"
    puts $channel [tile_netlist::replica_load XC]
    puts $channel ".ends replica_load"
    close $channel
    return $file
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

# Geometry of the replica's pfet
set replica [tile::replica_load [tile::defaults]]

test geometry-p-height "the pfet of the tile's replica sizes is exactly as tall as the data load" -body {
    list [dict get [rbl_load::draw $replica] height] [dict get [rbl_load::draw] height]
} -result {4170 4170}

test geometry-p-nwell "an NWell from the lower to the upper edge and out to the right edge encloses the pfet's diffusion" -body {
    lassign [drawn [list rbl_load::draw $replica]] shapes
    set diffusions [lsearch -all -inline -index 0 $shapes pdiff]
    lassign [lindex $diffusions 0] - d0 e0 d1 e1
    set enclosed {}
    foreach well [lsearch -all -inline -index 0 $shapes nwell] {
        lassign $well - x0 y0 x1 y1
        if {min($d0 - $x0, $e0 - $y0, $x1 - $d1, $y1 - $e1) >= $rules::nw_enc_pact} {
            lappend enclosed [list $y0 $x1 $y1]
        }
    }
    list [llength $diffusions] [lsort -unique $enclosed] \
        [lsearch -all -index 0 $shapes ndiff] [lsearch -all -index 0 $shapes psd]
} -result [list 1 [list [list 0 [dict get $geometry width] 4170]] {} {}]

test geometry-p-vdd "VDD runs on Metal2 on the VDD track up to the upper edge, and is labelled there" -body {
    lassign [drawn [list rbl_load::draw $replica]] shapes labels
    set x [dict get $geometry x_vdd]
    set lines [lmap shape [lsearch -all -inline -index 0 $shapes metal2] {
        lassign $shape - x0 y0 x1 y1
        expr {$x0 == $x - 100 && $x1 == $x + 100 && $y1 == 4170 ? [list $y0 $y1] : [continue]}
    }]
    list [llength $lines] [lindex [lsearch -inline -index 0 $labels VDD] 1]
} -result [list 1 [dict get $geometry x_vdd]]

test geometry-p-straps "the VDD strap keeps a Metal1 space above the VSS strap, which spans the column" -body {
    lassign [drawn [list rbl_load::draw $replica]] shapes
    set rails [lsort -integer -index 2 [lmap shape [lsearch -all -inline -index 0 $shapes metal1] {
        lassign $shape - x0 y0 x1 y1
        expr {$y1 - $y0 == 210 && $x1 - $x0 > 2000 ? $shape : [continue]}
    }]]
    lassign $rails vss vdd
    list [llength $rails] [lrange $vss 1 3] [expr {[lindex $vdd 2] - [lindex $vss 4]}]
} -result [list 2 [list 0 150 [dict get $geometry width]] 180]

test geometry-p-column "every shape of the pfet lies within one column pitch" -body {
    lassign [drawn [list rbl_load::draw $replica]] shapes
    set width [dict get $geometry width]
    lmap shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        expr {$x0 < 0 || $x1 > $width || $y0 < 0 || $y1 > 4170 ? $shape : [continue]}
    }
} -result {}

test geometry-p-too-long "a pfet gate too long for its NWell to keep its space from the left edge is refused" -body {
    rbl_load::draw [dict replace $replica l 3500]
} -returnCodes error -match glob -result "*pfet of 4180 nm along the column does not fit in its NWell*"

test geometry-type "a type other than n or p is refused" -body {
    rbl_load::draw {type q}
} -returnCodes error -result {rbl_load::draw: type must be n or p, not q}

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
    set sizes [rbl_load::defaults]
    set hand [hand_ff n [dict get $sizes w] [dict get $sizes l]]
    sim::say rbl_load "C_ox [format %.2f [oxide_ff_per_um2 n]] fF/um2, hand estimate [format %.2f $hand] fF"
    set ratios {}
    foreach name {c_1200_ff c_600_ff} {
        set ratio [checked_ratio [dict get $values $name] $hand]
        sim::say rbl_load "$name = [format %.2f [dict get $values $name]], ratio [format %.3f $ratio]"
        lappend ratios [expr {$ratio > 0}]
    }
    set ratios
} -result {1 1}

# Capacitance of the replica's pfet as the tile netlist writes it
# Its inversion capacitance comes to about 0.7 of C_ox W L at tt, less than
# the nfet's share, because the pfet's thinner oxide loses more to poly
# depletion and the inversion layer, so its band is 0.6 to 1.0.
test capacitance-replica "the replica's pfet at tt lies within 0.6 to 1.0 of C_ox W L at RBL 0.3 V, in inversion, and under a third of that at RBL 1.2 V" -body {
    set values [capacitance [replica_netlist] {0.3 1.2} replica_load 1.2]
    set defaults [tile::defaults]
    set hand [hand_ff p [dict get $defaults replica_load_w] [dict get $defaults replica_load_l]]
    sim::say rbl_load "C_ox [format %.2f [oxide_ff_per_um2 p]] fF/um2, hand estimate [format %.2f $hand] fF"
    set low [dict get $values c_300_ff]
    set high [dict get $values c_1200_ff]
    set ratio [checked_ratio $low $hand 0.6 1.0]
    sim::say rbl_load "c_300_ff = [format %.2f $low], ratio [format %.3f $ratio],\
        c_1200_ff = [format %.2f $high], [format %.3f [expr {$high / $low}]] of c_300_ff"
    list [expr {$ratio > 0}] [expr {$high < $low / 3}]
} -result {1 1}

test capacitance-garbled "a netlist cut short stops the run" -body {
    capacitance [file join $cases rbl_load_garbled.spice] {1.2 0.6}
} -returnCodes error -match glob -result "*ngspice failed*rbl_load_garbled*"

test capacitance-replica-missing "a netlist without the replica's load subcircuit stops the run" -body {
    capacitance $netlist {0.3 1.2} replica_load 1.2
} -returnCodes error -match glob -result "*ngspice failed*"

test capacitance-missing "a missing netlist stops the run" -body {
    capacitance [file join $cases nokit.spice] {1.2 0.6}
} -returnCodes error -match glob -result "*no netlist*nokit.spice*"

cleanupTests
