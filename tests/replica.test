# Replica cells

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set outdir [file join $root build tests replica]
file delete -force $outdir
file mkdir $outdir
set cases [file join $root tests cases replica]
foreach file {rules.tcl bitcell.tcl} {
    source [file join $root layout $file]
}
set replicas {replica_sl replica_sl_zero replica_plain replica_plain_zero}

# Draw one cell in batch Magic from a layout folder into a folder
proc build {layout cell folder {params {}}} {
    global magicrc
    file mkdir $folder
    puts "replica.test: drawing $cell into [file tail $folder]"
    exec magic -dnull -noconsole -rcfile $magicrc [file join $layout build.tcl] \
        $cell $folder $params </dev/null 2>@1
}

# Layers on which two GDS files differ, or same
proc differ {a b} {
    global root
    split [exec $::env(PYTHON_EXE) [file join $root tests same_shapes.py] $a $b 2>@1] \n
}

# Read the device lines of a subcircuit as lists of words
proc devices {file} {
    set lines {}
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[string match X* $line]} {
            lappend lines [regexp -all -inline {\S+} $line]
        }
    }
    close $channel
    if {$lines eq {}} {
        error "no device line in $file"
    }
    return $lines
}

# Width and length of one device of a netlist, in nanometres
proc size {file name} {
    foreach words [devices $file] {
        if {[lindex $words 0] ne $name} {
            continue
        }
        if {![regexp {\sw=([0-9.]+)u\s+l=([0-9.]+)u} " $words " -> w l]} {
            error "$name in $file has no width and length in um"
        }
        return [list [expr {round($w * 1000)}] [expr {round($l * 1000)}]]
    }
    error "no device $name in $file"
}

# Read the SIZE line of a LEF as a list of two numbers in nanometres
proc lef_size {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "no SIZE line in $file"
    }
    return [list [expr {round($width * 1000)}] [expr {round($height * 1000)}]]
}

# The data cell whose devices a replica copies
proc twin {replica} {
    expr {[string match replica_sl* $replica] ? "bitcell_sl" : "bitcell_plain"}
}

# Layout of the replica against its data cell
# Metal1 to Metal3 and their vias carry the straps, so every other layer,
# from the diffusion and the gates to Metal4 and Metal5, must be the data cell's.
set metals {8/0 10/0 19/0 29/0 30/0 labels}
foreach read {800 500} {
    set params [list w_mn5 $read w_mn6 $read]
    set folder [file join $outdir read$read]
    foreach cell {bitcell_sl bitcell_plain} {
        build [file join $root layout] $cell $folder $params
    }
    foreach replica $replicas {
        build [file join $root layout] $replica $folder $params
        test devices-$replica-$read "$replica has the devices of [twin $replica] with $read nm read devices" -body {
            set lines [differ [file join $folder $replica.gds] [file join $folder [twin $replica].gds]]
            set other {}
            foreach line $lines {
                if {[lindex $line 1] ni $metals} {
                    lappend other $line
                }
            }
            list [expr {[llength $lines] > 0}] $other
        } -result {1 {}}

        test outline-$replica-$read "$replica has the pitch of [twin $replica] with $read nm read devices" -body {
            expr {[lef_size [file join $folder $replica.lef]] eq [lef_size [file join $folder [twin $replica].lef]]}
        } -result 1
    }
}

test read-widths "a replica drawn with other read widths changes its read column" -body {
    set narrow [file join $outdir read500 replica_sl.gds]
    set wide [file join $outdir read800 replica_sl.gds]
    expr {"differs 1/0" in [differ $narrow $wide]}
} -result 1

# Stored value
foreach {one zero} {replica_sl replica_sl_zero replica_plain replica_plain_zero} {
    test strap-$one "$one and $zero differ in their Metal1 strap only" -body {
        differ [file join $outdir read800 $one.gds] [file join $outdir read800 $zero.gds]
    } -result {{differs 8/0}}
}

# Planted fault on the data cell
# Narrow MN5 in a copy of bitcell_sl's file, as the fault mn5_min_width does,
# and draw both cells from that copy.
puts "replica.test: narrowing MN5 in a copy of bitcell_sl.tcl"
set fault [file join $outdir fault]
file mkdir $fault
file copy [file join $root layout] [file join $fault layout]
set data_file [file join $fault layout cells bitcell_sl.tcl]
set channel [open $data_file]
set text [read $channel]
close $channel
set patched [string map {{bitcell::draw sl $params} {bitcell::draw sl [dict merge $params {w_mn5 150}]}} $text]
set channel [open $data_file w]
puts -nonewline $channel $patched
close $channel
foreach cell {bitcell_sl replica_sl replica_sl_zero} {
    build [file join $fault layout] $cell [file join $fault gds]
}

test fault-patched "the copy of bitcell_sl's file narrows the data cell's MN5" -body {
    list [expr {$patched ne $text}] \
        [lindex [differ [file join $fault gds bitcell_sl.gds] [file join $outdir read800 bitcell_sl.gds]] 0]
} -result {1 {differs 1/0}}

foreach cell {replica_sl replica_sl_zero} {
    test fault-$cell "$cell does not change when bitcell_sl's MN5 is narrowed" -body {
        differ [file join $fault gds $cell.gds] [file join $outdir read800 $cell.gds]
    } -result same
}

test compare-missing "a missing GDS file fails the comparison" -body {
    differ [file join $outdir nokit.gds] [file join $outdir read800 replica_sl.gds]
} -returnCodes error -match glob -result "*nokit.gds*"

# Netlists
# Each replica netlist is its data cell's with Q and QB strapped to the rails
# and WWL, WBL and WBLB at VSS, device by device in the same order.
foreach replica $replicas {
    test netlist-$replica "$replica's netlist is [twin $replica]'s with the core strapped" -body {
        set rails [expr {[string match *_zero $replica] ? {VSS VDD} : {VDD VSS}}]
        set map [list Q [lindex $rails 0] QB [lindex $rails 1] WWL VSS WBL VSS WBLB VSS]
        set expected {}
        foreach words [devices [file join $root netlist [twin $replica].spice]] {
            set terminals [lmap net [lrange $words 1 4] {
                expr {[dict exists $map $net] ? [dict get $map $net] : $net}
            }]
            lappend expected [list [lindex $words 0] {*}$terminals {*}[lrange $words 5 end]]
        }
        expr {[devices [file join $root netlist $replica.spice]] eq $expected}
    } -result 1

    test netlist-sizes-$replica "$replica's read devices take the bitcell's default sizes" -body {
        set file [file join $root netlist $replica.spice]
        list [size $file XMN5] [size $file XMN6]
    } -result [list [list [dict get [bitcell::defaults] w_mn5] [dict get [bitcell::defaults] l]] \
                   [list [dict get [bitcell::defaults] w_mn6] [dict get [bitcell::defaults] l]]]

    test netlist-own-$replica "$replica's netlist instantiates kit devices only" -body {
        lsort -unique [lmap words [devices [file join $root netlist $replica.spice]] {lindex $words 5}]
    } -result {sg13_lv_nmos sg13_lv_pmos}
}

test size-no-width "a read device without its width is refused" -body {
    size [file join $cases replica_no_width.spice] XMN5
} -returnCodes error -match glob -result "*no width and length*"

test size-no-device "a netlist without MN6 is refused" -body {
    size [file join $cases replica_no_width.spice] XMN6
} -returnCodes error -match glob -result "no device XMN6*"

test devices-missing "a missing netlist is refused" -body {
    devices [file join $cases nokit.spice]
} -returnCodes error -match glob -result "*nokit.spice*"

cleanupTests
