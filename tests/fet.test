# Transistor primitive and the cells drawn with it

package require tcltest 2
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set outdir [file join $root build tests fet]
file mkdir $outdir
foreach file {rules.tcl magic.tcl bitcell.tcl fet.tcl} {
    source [file join $root layout $file]
}

# Draw a script in a fresh cell in batch Magic, extract it and read the result
# Returns the Magic DRC count, the device lines of the extracted netlist and
# what the script returned
proc magic_case {name script} {
    global root magicrc outdir
    set template {
        foreach file {rules.tcl magic.tcl bitcell.tcl array.tcl fet.tcl tile.tcl} {
            source [file join @ROOT@ layout $file]
        }
        foreach file [glob [file join @ROOT@ layout cells *.tcl]] {
            source $file
        }

        # Layer and place in nanometres of each named port label
        proc pins {names} {
            set found {}
            foreach name $names {
                findlabel $name
                lassign [box values] x y
                select area label
                lappend found $name [list [setlabel layer] [expr {round($x * 1000)}] [expr {round($y * 1000)}]]
                select clear
            }
            return $found
        }

        drc off
        cellname rename (UNNAMED) @NAME@
        load @NAME@
        if {[catch {
            @SCRIPT@
        } result]} {
            puts "case: error $result"
            quit -noprompt
        }
        select top cell
        drc on
        drc check
        drc catchup
        puts "case: drc [drc list count total]"
        puts "case: result $result"
        cd @OUT@
        extract all
        ext2spice lvs
        ext2spice -o [file join @OUT@ @NAME@.spice]
        quit -noprompt
    }
    set file [file join $outdir $name.tcl]
    set channel [open $file w]
    puts $channel [string map [list @ROOT@ $root @OUT@ $outdir @NAME@ $name @SCRIPT@ $script] $template]
    close $channel
    file delete [file join $outdir $name.spice]
    puts "fet.test: drawing $name in Magic"
    set output [exec magic -dnull -noconsole -rcfile $magicrc $file </dev/null 2>@1]
    if {[regexp -line {^case: error (.*)$} $output -> message]} {
        error $message
    }
    if {![regexp -line {^case: drc (\d+)$} $output -> count]} {
        error "Magic printed no DRC count for $name"
    }
    regexp -line {^case: result (.*)$} $output -> result
    return [list $count [devices [file join $outdir $name.spice]] $result]
}

# Read the transistors of an extracted netlist as {model drain gate source w l}
proc devices {file} {
    if {![file exists $file]} {
        error "no extracted netlist $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_lv_[np]mos)\s.*\sw=([0-9.]+)u\s+l=([0-9.]+)u} \
                  $line -> drain gate source model w l]} {
            continue
        }
        lappend found [list $model $drain $gate $source $w $l]
    }
    return $found
}

# Count, total width in um, models and the nets on source and drain
proc summary {devices} {
    set total 0.0
    set models {}
    set nets {}
    foreach device $devices {
        lassign $device model drain gate source w
        set total [expr {$total + $w}]
        lappend models $model
        lappend nets $drain $source
    }
    return [list [llength $devices] [format %.3f $total] [lsort -unique $models] \
        [llength [lsort -unique $nets]]]
}

# Devices in Magic
test fet-odd "three fingers of an nfet give three devices, 3.0 um in all, on one source and one drain" -body {
    lassign [magic_case odd {fet::draw {type n w 1000 fingers 3}}] count devices
    list $count [summary $devices]
} -result {0 {3 3.000 sg13_lv_nmos 2}}

test fet-even "two fingers of a pfet give two devices, 4.0 um in all, with the drain shared" -body {
    lassign [magic_case even {fet::draw {type p w 2000 fingers 2 gate_bar bottom}}] count devices
    list $count [summary $devices]
} -result {0 {2 4.000 sg13_lv_pmos 2}}

test fet-regions-apart "without straps each of four regions is its own net" -body {
    lassign [magic_case apart {fet::draw {type n w 500 fingers 3 source_strap none drain_strap none}}] count devices
    list $count [summary $devices]
} -result {0 {3 1.500 sg13_lv_nmos 4}}

test fet-narrow "a finger of 0.15 um gets pads around its contacts and keeps its width" -body {
    lassign [magic_case narrow {fet::draw {type n w 150 l 1000 gate_bar both}}] count devices
    list $count [lrange [lindex $devices 0] 4 5] [llength $devices]
} -result {0 {0.15 1} 1}

test fet-turned "a turned device keeps its size, and its gate is returned in the cell's frame" -body {
    lassign [magic_case turned {
        set t [fet::draw {type n w 2000 fingers 2} {0 1 1 0 1000 500}]
        dict get $t gate
    }] count devices result
    lassign [lindex $result 0] x0 y0 x1 y1
    list $count [summary $devices] [expr {$x0 > 1000 + 2000}] [expr {$y1 - $y0 > $x1 - $x0}]
} -result {0 {2 4.000 sg13_lv_nmos 2} 1 1}

test fet-ties "both tie strips draw clean and hold no device" -body {
    lassign [magic_case ties {
        fet::tie {type p length 1000}
        fet::tie {type n length 1000} {0 1500}
    }] count devices
    list $count $devices
} -result {0 {}}

# Parameters refused before drawing
test fet-off-grid "a finger width off the 5 nm grid is refused" -body {
    fet::plan {w 1002}
} -returnCodes error -result {fet::draw: finger width 1002 nm is off the 5 nm grid}

test fet-no-fingers "a finger count of 0 is refused" -body {
    fet::plan {fingers 0}
} -returnCodes error -result {fet::draw: fingers must be a whole number of at least 1, not 0}

test fet-short-gate "a gate length under 130 nm is refused" -body {
    fet::plan {l 120}
} -returnCodes error -result {fet::draw: gate length 120 nm is under the minimum of 130 nm}

test fet-straps-one-side "source and drain straps on one side are refused" -body {
    fet::plan {source_strap top drain_strap top}
} -returnCodes error -result {fet::draw: the source and drain straps cannot both go at the top in Metal1}

test fet-unknown-key "an unknown parameter is refused" -body {
    fet::plan {nf 2}
} -returnCodes error -result {fet::draw: unknown parameter nf}

test fet-garbled "parameters that are not a dict are refused" -body {
    fet::plan {w}
} -returnCodes error -result {fet::draw: the parameters are not a dict: w}

test tie-small "a substrate tie under the minimum pSD area is refused" -body {
    fet::tie_plan {type p length 500}
} -returnCodes error -result {fet::tie: a p tie of 500 by 300 nm is under the minimum pSD area of 250000 nm2}

test fet-error-in-magic "a refused size stops the drawing in Magic with its message" -body {
    magic_case refused {fet::draw {w 1002}}
} -returnCodes error -result {fet::draw: finger width 1002 nm is off the 5 nm grid}

# Plans without Magic
test plan-regions "regions alternate from the first terminal" -body {
    lassign [fet::plan {fingers 3 first drain source_strap none drain_strap none}] - t
    list [llength [dict get $t drain]] [llength [dict get $t source]] \
        [expr {[lindex [dict get $t drain] 0 0] < [lindex [dict get $t source] 0 0]}]
} -result {2 2 1}

test plan-bars "a bar at both ends gives two gate strips, one above and one below the diffusion" -body {
    lassign [fet::plan {gate_bar both}] - t
    lassign [dict get $t gate] below above
    list [llength [dict get $t gate]] [expr {[lindex $below 3] < 0}] [expr {[lindex $above 1] > 1000}]
} -result {2 1 1}

test plan-nwell "only a pfet has an NWell, one enclosure around its diffusion" -body {
    lassign [fet::plan {type p w 1000}] - p
    lassign [fet::plan {type n w 1000}] - n
    lassign [dict get $p diffusion] x0 y0
    list [expr {[lindex [dict get $p nwell] 1] == $y0 - $rules::nw_enc_pact}] [dict get $n nwell]
} -result {1 {}}

# Cells in the tile's frames
set geometry [bitcell::geometry {}]

test precharge-pins "the precharge is one column wide, with RBL and VDD on the bitcell's Metal2 tracks" -body {
    lassign [magic_case precharge_pins {
        precharge
        select top cell
        list [box values] [pins {RBL VDD PRE_N}]
    }] count devices result
    lassign $result box pins
    list $count [summary $devices] [lindex $box 2] [dict get $pins RBL] \
        [lrange [dict get $pins VDD] 0 1] [lindex [dict get $pins PRE_N] 0]
} -result [list 0 {1 2.000 sg13_lv_pmos 2} 5.08 \
    [list metal2 [dict get $geometry d_mid] 935] [list metal2 [dict get $geometry x_vdd]] metal3]

test sl-driver-pins "the SL driver is one row pair tall, with SL on Metal4 at the pair's SL edge" -body {
    lassign [magic_case sl_driver_pins {
        sl_driver
        select top cell
        list [box values] [pins {SL_SEL SL VDD VSS}]
    }] count devices result
    lassign $result box pins
    set widths {}
    foreach model {sg13_lv_nmos sg13_lv_pmos} {
        lappend widths [lindex [summary [lsearch -all -inline -index 0 $devices $model]] 1]
    }
    list $count $widths [lindex $box 1] [lindex $box 3] [dict get $pins SL] \
        [lmap name {SL_SEL VDD VSS} {lindex [dict get $pins $name] 0}]
} -result [list 0 {32.000 2.000} 0 2.36 [list metal4 5675 [dict get $geometry height]] {metal2 metal1 metal2}]

test precharge-abut "three precharges in alternately mirrored columns are clean in Magic's rules" -body {
    lassign [magic_case precharge_abut {
        set width [dict get [bitcell::geometry {}] width]
        foreach column {0 1 2} {
            draw::within [array::column_frame $column $width] {
                precharge::draw
            }
        }
    }] count devices
    list $count [llength $devices]
} -result {0 3}

test sl-driver-stack "SL drivers of three row pairs stacked as in the tile are clean in Magic's rules" -body {
    lassign [magic_case sl_driver_stack {
        set pair [expr {2 * [dict get [bitcell::geometry {}] height]}]
        foreach k {0 1 2} {
            draw::within [draw::move 0 [expr {$k * $pair}]] {
                sl_driver::draw
            }
        }
    }] count devices
    list $count [llength $devices]
} -result {0 18}

test sl-driver-odd "an odd nfet finger count, which would put SL on a pair edge, is refused" -body {
    magic_case sl_driver_odd {sl_driver {n_fingers 3 n_w 10000}}
} -returnCodes error -result {sl_driver::draw: the nfet needs an even number of fingers, not 3}

test rbl-load-pins "the RBL load is one column wide, one nfet of 3.5/3.0 um, with RBL on Metal2 on the bitcell's RBL track" -body {
    lassign [magic_case rbl_load_pins {
        rbl_load
        select top cell
        list [box values] [pins {RBL VSS}]
    }] count devices result
    lassign $result box pins
    list $count [summary $devices] [lindex $devices 0 5] $box [dict get $pins RBL] \
        [lrange [dict get $pins VSS] 0 1]
} -result [list 0 {1 3.500 sg13_lv_nmos 1} 3 {0 0 5.08 4.17} \
    [list metal2 [dict get $geometry d_mid] 2085] {metal2 205}]

test rbl-load-column "three columns of a sense pair, the RBL load and a precharge stacked and alternately mirrored are clean in Magic's rules" -body {
    lassign [magic_case rbl_load_column {
        set width [dict get [bitcell::geometry {}] width]

        # Stack the first column and read the height of each cell
        set bases {}
        set base 0
        foreach cell {sense_pair rbl_load precharge} {
            lappend bases $base
            draw::within [draw::move 0 $base] {
                $cell
            }
            select top cell
            set base [expr {round([lindex [box values] 3] * 1000)}]
        }

        # Repeat it in the mirrored and the plain column beside it
        foreach column {1 2} {
            draw::within [array::column_frame $column $width] {
                foreach cell {sense_pair rbl_load precharge} base $bases {
                    draw::within [draw::move 0 $base] {
                        $cell
                    }
                }
            }
        }
        set bases
    }] count devices result
    list $count [llength [lsearch -all -index 5 $devices 3]] $result
} -result {0 3 {0 13820 17990}}

# Replica load, the pfet type of the RBL load
test rbl-load-p-pins "the replica's load is one column wide, one pfet of the tile's sizes with its source and drain joined, and RBL and VDD on the bitcell's Metal2 tracks" -body {
    lassign [magic_case rbl_load_p_pins {
        rbl_load::draw [tile::replica_load [tile::defaults]]
        select top cell
        list [box values] [pins {RBL VDD VSS}]
    }] count devices result
    lassign $result box pins
    list $count [summary $devices] [lindex $devices 0 5] $box [dict get $pins RBL] \
        [lrange [dict get $pins VDD] 0 1] [lrange [dict get $pins VSS] 0 1]
} -result [list 0 {1 3.490 sg13_lv_pmos 1} 3.44 {0 0 5.08 4.17} \
    [list metal2 [dict get $geometry d_mid] 2085] [list metal2 [dict get $geometry x_vdd]] {metal2 205}]

# Body net of each device of an extracted netlist with a gate length of l um
proc bodies {file l} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+\s+(\S+)\s+\S+\s+(\S+)\s+(\S+)\s+sg13_lv_pmos\s.*\sl=([0-9.]+)u} $line -> drain source body length]
                && $length == $l} {
            lappend found [list $drain $source $body]
        }
    }
    return $found
}

test rbl-load-replica-columns "a data column and three replica columns with the replica's load under a precharge, mirrored as in the tile, are clean in Magic's rules and tie each pfet's body to its VDD" -body {
    lassign [magic_case rbl_load_replica {
        set width [dict get [bitcell::geometry {}] width]
        set sense [dict get [draw::trial {sense_pair::draw sense}] height]
        set load [dict get [draw::trial {rbl_load::draw}] height]

        # Data column 1 and replica columns 2 to 4, whose sense slots stay empty
        # Columns 1 and 2 share their left edges, as the last data column and the first replica column do.
        foreach column {1 2 3 4} {
            draw::within [array::column_frame $column $width] {
                if {$column == 1} {
                    sense_pair::draw sense
                    draw::within [draw::move 0 $sense] {
                        rbl_load::draw
                    }
                } else {
                    draw::within [draw::move 0 $sense] {
                        rbl_load::draw [tile::replica_load [tile::defaults]]
                    }
                }
                draw::within [draw::move 0 [expr {$sense + $load}]] {
                    precharge::draw
                }
            }
        }
    }] count devices
    set loads [bodies [file join $outdir rbl_load_replica.spice] 3.44]
    list $count [llength [lsearch -all -index 5 $devices 3]] [llength $loads] \
        [llength [lsort -unique [concat {*}$loads]]]
} -result {0 1 3 1}

test rbl-load-replica-short "a tile carries a shorter replica load's NWell, VDD and RBL up to the precharge, clean in Magic's rules" -body {
    lassign [magic_case rbl_load_short {
        tile_sample {replica_load_w 3200 replica_load_l 3470}
    }] count devices
    set loads [bodies [file join $outdir rbl_load_short.spice] 3.47]
    list $count [llength $loads] [lsort -unique [concat {*}[lmap load $loads {lrange $load 0 1}]]] \
        [llength [lsort -unique [concat {*}$loads]]]
} -result {0 8 VDD 1}

test rbl-load-replica-tall "a tile refuses a replica load taller than the data load" -body {
    magic_case rbl_load_tall {tile::placement sl 16 16 {replica_load_w 3500 replica_load_l 3175}}
} -returnCodes error -result {tile::placement: the replica's load is 4180 nm tall, over the 4170 nm of the data load}
# Gates and channels of the devices on a net: count and total width of each
proc on_net {devices net} {
    set gates {}
    set channels {}
    foreach device $devices {
        lassign $device model drain gate source
        if {$gate eq $net} {
            lappend gates $device
        }
        if {$net in [list $drain $source]} {
            lappend channels $device
        }
    }
    return [list [lrange [summary $gates] 0 1] [lrange [summary $channels] 0 1]]
}

test detector-pins "the detector is one column wide and no taller than the sense pair, with RBL on the bitcell's RBL track and DONE, DONE_N and DET_Y on Metal2" -body {
    lassign [magic_case detector_pins {
        set sense [dict get [draw::trial {sense_pair::draw sense}] height]
        detector
        select top cell
        list [box values] [pins {RBL DONE DONE_N DET_Y}] $sense
    }] count devices result
    lassign $result box pins sense
    list $count [lrange $box 0 2] [expr {round([lindex $box 3] * 1000) <= $sense}] \
        [lrange [dict get $pins RBL] 0 1] [lmap name {DONE DONE_N DET_Y} {lindex [dict get $pins $name] 0}]
} -result [list 0 {0 0 5.08} 1 [list metal2 [dict get $geometry d_mid]] {metal2 metal2 metal2}]

test detector-det-y "the label DET_Y names the net of the six nfets' and the pfet's drains and of the DONE_N buffer's gates" -body {
    lassign [magic_case detector_det_y {detector}] count devices
    list [llength $devices] {*}[on_net $devices DET_Y]
} -result {12 {3 7.000} {7 21.000}}

test detector-det-y-unlabelled "without its label DET_Y names none of the twelve devices' nets" -body {
    lassign [magic_case detector_unlabelled {draw::naming {DET_Y {}} {} {detector}}] count devices
    list [llength $devices] {*}[on_net $devices DET_Y]
} -result {12 {0 0.000} {0 0.000}}

cleanupTests
