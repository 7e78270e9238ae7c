# RBL load capacitor

namespace eval rbl_load {
    # Space from the lower edge to the channel, which is the pSD space to an
    # nfet gate, because the sense pair's substrate tie below brings its pSD
    # up to that edge
    variable bottom_space 300
    # Inset of the substrate tie from the left edge, so that its pSD keeps
    # half the pSD space (pSD.b) from the edge
    variable tie_inset [expr {$rules::psd_space / 2 + $rules::psd_ptap_enc}]
}

# Size of the nfet in nanometres
proc rbl_load::defaults {} {
    return {w 3500 l 3000}
}

# Draw the load capacitor in the column frame, below the precharge and above the sense pair
# The cell is one column wide, with x across the column as in the bitcell and
# y = 0 at its lower edge. The nfet stands with its channel width along y and
# its gate bar at the top, pushed to the right so that its gate lies under
# the RBL track. A substrate tie stands at the left edge. A VSS strap on
# Metal1 along the lower edge joins the source, the drain and the tie and
# reaches both side edges, where it merges with the mirrored neighbour's.
# RBL runs through on Metal2 on the bitcell's RBL track, and the VDD track
# carries no Metal2, so the precharge's VDD can pass through. Returns the
# height and the VSS strap.
proc rbl_load::draw {{params {}}} {
    set p [fet::merge [rbl_load::defaults] $params rbl_load::draw]
    dict with p {}
    set g [bitcell::geometry {}]
    set width [dict get $g width]
    set x_rbl [dict get $g d_mid]
    set rail_half [dict get $g rail_half]
    set cut $rules::cont
    set pitch [expr {$cut + $rules::cont_space}]

    # Plan the nfet, its source and drain left to the straps drawn below
    set device [list type n w $w l $l fingers 1 gate_bar top source_strap none drain_strap none]
    lassign [fet::plan $device] shapes plan
    lassign [dict get $plan diffusion] - - length
    lassign [dict get $plan box] - - - poly_top
    set y_fet $rbl_load::bottom_space
    set height [expr {$y_fet + $poly_top}]

    # Contacts along the gate bar in the device's frame, in place of the
    # single contact that the plan gives
    set gate_left [expr {$rules::act_enc_cont + $cut + $rules::cont_to_gate}]
    set count [expr {($l - 2 * $rules::poly_enc_cont - $cut) / $pitch + 1}]
    if {$count < 2} {
        error "rbl_load::draw: a gate length of $l nm holds fewer than two gate contacts"
    }
    set first [expr {$gate_left + [fet::floor5 [expr {($l - ($count - 1) * $pitch - $cut) / 2.0}]]}]
    set lefts {}
    for {set k 0} {$k < $count} {incr k} {
        lappend lefts [expr {$first + $k * $pitch}]
    }

    # Place the diffusion half an Activ space from the right edge, which puts
    # the gate under the RBL track
    # The mirrored neighbour's diffusion then keeps the Activ space.
    set x_fet [expr {$width - $rules::act_space / 2 - $length}]
    set tie_width 300
    set tie_psd_right [expr {$rbl_load::tie_inset + $tie_width + $rules::psd_ptap_enc}]
    if {$x_fet < $tie_psd_right + $rules::psd_to_nact} {
        error "rbl_load::draw: an nfet of $length nm along the column does not fit beside the tie in $width nm"
    }

    # Leave out the gate contacts under the cut of the RBL via
    # Magic merges a Via1 drawn over a poly contact into one stacked contact.
    set via_left [expr {$x_rbl - $rules::via_drawn / 2}]
    set via_right [expr {$x_rbl + $rules::via_drawn / 2}]
    set clear [lmap left $lefts {
        if {$x_fet + $left + $cut > $via_left && $x_fet + $left < $via_right} {
            continue
        }
        set left
    }]

    # Draw the nfet with its contacts, and without the plan's gate contact and its Metal1
    set gate_metal [lindex [dict get $plan gate] 0]
    lassign $gate_metal - y_cut
    set kept {}
    foreach shape $shapes {
        if {[lindex $shape 0] ne "pc" && [lrange $shape 1 end] ne $gate_metal} {
            lappend kept $shape
        }
    }
    foreach left $clear {
        lappend kept [list pc $left $y_cut [expr {$left + $cut}] [expr {$y_cut + $cut}]]
    }
    set nfet [fet::paint $kept $plan [list $x_fet $y_fet]]

    # VSS strap along the lower edge
    # The sense pair's upper rail stops one pSD enclosure (30 nm) below this
    # cell, and the strap keeps a Metal1 space from it.
    set strap_bot [expr {$rules::m1_space - $rules::psd_ptap_enc}]
    set strap_top [expr {$strap_bot + $rules::via_drawn + 10}]
    draw::rect metal1 0 $strap_bot $width $strap_top

    # Drop the source and drain lines to the strap
    foreach terminal {source drain} {
        lassign [lindex [dict get $nfet $terminal] 0] left - right top
        draw::rect metal1 $left $strap_bot $right $top
    }

    # Substrate tie along the left edge, from one pSD space above the lower
    # edge to the NWell space below the upper edge
    # The precharge above brings its NWell down to the upper edge.
    set tie_bot [expr {$rules::psd_space + $rules::psd_ptap_enc}]
    set tie_top [fet::floor5 [expr {$height - $rules::nw_to_ptap}]]
    set tie [fet::tie [list type p length [expr {$tie_top - $tie_bot}] width $tie_width] \
        [list 0 1 1 0 $rbl_load::tie_inset $tie_bot]]
    lassign [dict get $tie metal] tie_left tie_m1_bot tie_right
    draw::rect metal1 $tie_left $strap_bot $tie_right $tie_m1_bot

    # Gate line on Metal1 over the contacts, on to the RBL via
    set x_first [expr {$x_fet + [lindex $clear 0]}]
    set x_last [expr {$x_fet + [lindex $clear end] + $cut}]
    set y_gate [expr {$y_fet + $y_cut}]
    set endcap $rules::m1_cont_endcap
    set pad [expr {($rules::via_drawn + 2 * $rules::via_endcap) / 2}]
    lassign [fet::lengthen [expr {min($x_first - $endcap, $x_rbl - $pad)}] \
        [expr {max($x_last + $endcap, $x_rbl + $pad)}] $cut] line_left line_right
    draw::rect metal1 $line_left $y_gate $line_right [expr {$y_gate + $cut}]
    draw::via via1 $x_rbl [expr {$y_gate + $cut / 2}]

    # RBL on Metal2 through the cell
    draw::rect metal2 [expr {$x_rbl - $rail_half}] 0 [expr {$x_rbl + $rail_half}] $height

    # VSS on Metal2 over the sense pair's VSS line, down from the strap
    # Its via pad runs along the line, so that it keeps the Metal2 space from
    # the mirrored neighbour's, and the line is as long as the minimum Metal2
    # area needs.
    set x_vss [expr {$rules::m2_space / 2 + $rules::m2_width / 2}]
    set y_vss [expr {($strap_bot + $strap_top) / 2}]
    draw::via via1 $x_vss $y_vss {h v}
    set vss_top [fet::ceil5 [expr {double($rules::m2_area) / $rules::m2_width}]]
    draw::rect metal2 [expr {$x_vss - $rail_half}] 0 [expr {$x_vss + $rail_half}] $vss_top

    # Ports on metal
    draw::label RBL metal2 $x_rbl [expr {$height / 10 * 5}] 1
    draw::label VSS metal2 $x_vss [expr {$vss_top - 100}] 1
    return [dict create height $height strap [list 0 $strap_bot $width $strap_top]]
}

# The load capacitor as a block
proc rbl_load {{params {}}} {
    rbl_load::draw $params
}
