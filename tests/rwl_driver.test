# RWL driver

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {sizing/lib/sim.tcl sizing/lib/column.tcl layout/rules.tcl layout/magic.tcl layout/bitcell.tcl
        layout/cells/rwl_driver.tcl} {
    source [file join $root $file]
}
set cases [file join $root tests cases rwl_driver]
set outdir [file join $root build tests rwl_driver]
set netlist [file join $root netlist rwl_driver.spice]
set corner [sim::corner tt]
set vdd [dict get $corner vdd]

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

# Height of a label's point
proc label_y {labels name} {
    foreach label $labels {
        if {[lindex $label 0] eq $name} {
            return [lindex $label 2]
        }
    }
    error "no label $name"
}

# Levels of RWL in mV for each pair of IN and DONE_N, from one operating point each
proc levels {netlist} {
    global corner outdir vdd
    set lines [list "RWL driver logic" [sim::header $corner] ".include $netlist" \
        "vdd vdd 0 dc {vsupply}" "vss vss 0 dc 0" "vin in 0 dc 0" "vdone done_n 0 dc 0" \
        "xdriver in done_n rwl vdd vss rwl_driver" .control]
    set names {}
    foreach in {0 1} {
        foreach done_n {0 1} {
            set name rwl_in${in}_done${done_n}
            lappend lines "alter vin dc=[expr {$in * $vdd}]" \
                "alter vdone dc=[expr {$done_n * $vdd}]" op \
                "let $name = v(rwl) * 1000" "print $name"
            lappend names $name
        }
    }
    lappend lines .endc .end
    sim::say rwl_driver "operating points of the four input pairs at tt"
    return [sim::run [file join $outdir logic] logic [join $lines \n] $names]
}

# Transient of the driver with the read stacks of 24 columns on RWL
# The tile's 16 data columns and 8 replica columns each put one read stack
# on the RWL. IN rises with DONE_N high, and DONE_N falls later to end the
# read. Every stack stores a one with its SL at ground and its RBL at VDD,
# which is the heaviest gate load that a read puts on an RWL. The stacks come
# from the hand-written bitcell, which carries no wiring, so the tile's RWL
# wire is left out.
proc transient {netlist extracted} {
    global corner outdir vdd
    lassign [column::read_stack $extracted read_stack] stack
    set low [expr {0.1 * $vdd}]
    set half [expr {0.5 * $vdd}]
    set high [expr {0.9 * $vdd}]
    set lines [list "RWL driver with 24 read stacks" [sim::header $corner] ".include $netlist" \
        $stack "vdd vdd 0 dc {vsupply}" "vss vss 0 dc 0" \
        "vin in 0 pwl(0 0 200p 0 220p {vsupply})" \
        "vdone done_n 0 pwl(0 {vsupply} 1200p {vsupply} 1220p 0)" \
        "xdriver in done_n rwl vdd vss rwl_driver"]
    for {set k 0} {$k < 24} {incr k} {
        lappend lines "xstack$k vdd rwl vss vdd vss read_stack"
    }
    lappend lines .control "tran 1p 2n" \
        "meas tran t_low when v(rwl)=$low rise=1" \
        "meas tran t_high when v(rwl)=$high rise=1" \
        "meas tran t_in when v(in)=$half rise=1" \
        "meas tran t_on when v(rwl)=$half rise=1" \
        "meas tran t_done when v(done_n)=$half fall=1" \
        "meas tran t_off when v(rwl)=$half fall=1" \
        "meas tran rwl_end find v(rwl) at=1.99n" \
        "let rise_ps = (t_high - t_low) * 1e12" \
        "let on_ps = (t_on - t_in) * 1e12" \
        "let off_ps = (t_off - t_done) * 1e12" \
        "let end_mv = rwl_end * 1000" \
        "print rise_ps on_ps off_ps end_mv" .endc .end
    sim::say rwl_driver "transient with 24 read stacks of [file tail $extracted] at tt"
    return [sim::run [file join $outdir transient] transient [join $lines \n] \
        {rise_ps on_ps off_ps end_mv}]
}

# Copy of the netlist whose NAND ignores DONE_N
proc miswired {netlist} {
    global outdir
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set text [string map {"NAND_Y DONE_N VDD VDD" "NAND_Y IN VDD VDD" "MID DONE_N VSS" "MID VDD VSS"} $text]
    file mkdir $outdir
    set file [file join $outdir miswired.spice]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# Geometry
test geometry-rwl-track "RWL leaves on Metal3 at the bitcell's RWL track, up to the right edge" -body {
    lassign [drawn {bitcell::draw sl}] - cell_labels
    lassign [drawn {rwl_driver::draw}] shapes labels
    set y [label_y $labels RWL]
    set width [dict get [rwl_driver::geometry {}] width]
    set reaching [lsearch -all -inline -regexp $shapes "^metal3 \\S+ \\S+ $width "]
    set found 0
    foreach shape $reaching {
        lassign $shape layer x0 y0 x1 y1
        if {$y0 < $y && $y1 > $y} {
            set found 1
        }
    }
    list [expr {$y == [label_y $cell_labels RWL]}] $found
} -result {1 1}

test geometry-pitch "the driver is one bitcell row tall and every shape lies from x = 0 to its width" -body {
    lassign [drawn {rwl_driver::draw}] shapes
    set g [rwl_driver::geometry {}]
    set outside {}
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        if {$x0 < 0 || $x1 > [dict get $g width]} {
            lappend outside $shape
        }
    }
    list [expr {[dict get $g pitch] == [dict get [bitcell::geometry {}] height]}] $outside
} -result {1 {}}

test geometry-ports "every port is labelled once, and an empty name leaves it out" -body {
    lassign [drawn {rwl_driver::draw}] - labels
    lassign [drawn {rwl_driver::draw {} {IN {} VDD {}}}] - quiet
    list [lsort [lmap label $labels {lindex $label 0}]] [lsort [lmap label $quiet {lindex $label 0}]]
} -result {{DONE_N IN RWL VDD VSS} {DONE_N RWL VSS}}

test geometry-wider "a wider inverter nfet widens the driver by half the change, in two fingers" -body {
    expr {[dict get [rwl_driver::geometry {inv_wn 9000}] width] - [dict get [rwl_driver::geometry {}] width]}
} -result 500

test geometry-width-grid "a width that does not split into two fingers on the grid is refused" -body {
    rwl_driver::geometry {inv_wp 4005}
} -returnCodes error -match glob -result "*inv_wp must be*multiple of 10, not 4005*"

test geometry-short-gate "a gate length under the minimum is refused" -body {
    rwl_driver::geometry {l 100}
} -returnCodes error -match glob -result "*l must be at least 130 nm*not 100*"

# Logic
test logic-follows "RWL follows IN with DONE_N high and stays low with DONE_N low" -body {
    set values [levels $netlist]
    dict for {name value} $values {
        sim::say rwl_driver "$name = [format %.2f $value] mV"
    }
    set top [expr {900 * $vdd}]
    set bottom [expr {100 * $vdd}]
    list [expr {[dict get $values rwl_in1_done1] > $top}] \
        [expr {[dict get $values rwl_in0_done1] < $bottom}] \
        [expr {[dict get $values rwl_in1_done0] < $bottom}] \
        [expr {[dict get $values rwl_in0_done0] < $bottom}]
} -result {1 1 1 1}

test logic-miswired "a driver that ignores DONE_N keeps RWL high with DONE_N low" -body {
    set values [levels [miswired $netlist]]
    expr {[dict get $values rwl_in1_done0] > 900 * $vdd}
} -result 1

test logic-no-netlist "a missing netlist stops the run" -body {
    levels [file join $cases nokit.spice]
} -returnCodes error -match glob -result "*ngspice failed*nokit.spice*"

# Rise under load
test rise-loaded "RWL rises and falls on IN and DONE_N with 24 read stacks at tt" -body {
    set values [transient $netlist [file join $root netlist bitcell_sl.spice]]
    foreach name {rise_ps on_ps off_ps end_mv} {
        sim::say rwl_driver "$name = [format %.1f [dict get $values $name]]"
    }
    list [expr {[dict get $values rise_ps] > 0}] [expr {[dict get $values on_ps] > 0}] \
        [expr {[dict get $values off_ps] > 0}] [expr {[dict get $values end_mv] < 100 * $vdd}]
} -result {1 1 1 1}

test rise-no-stack "a missing extracted bitcell stops the transient" -body {
    transient $netlist [file join $cases nokit.spice]
} -returnCodes error -match glob -result "*no extracted netlist*"

cleanupTests
