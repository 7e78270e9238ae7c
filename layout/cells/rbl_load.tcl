# RBL load capacitor

namespace eval rbl_load {
    # Space from the lower edge to the nfet's channel, which is the pSD space
    # to an nfet gate, because the sense pair's substrate tie below brings its
    # pSD up to that edge
    variable bottom_space 300
    # Inset of the substrate tie from the left edge, so that its pSD keeps
    # half the pSD space (pSD.b) from the edge
    variable tie_inset [expr {$rules::psd_space / 2 + $rules::psd_ptap_enc}]
    # Width of the substrate tie
    variable tie_width 300
}

# Type and size of the device in nanometres
# Type n is the data RBL's nfet on VSS, and type p the replica RBL's pfet on VDD.
proc rbl_load::defaults {} {
    return {type n w 3500 l 3000}
}

# Draw the load capacitor in the column frame, below the precharge
# The cell is one column wide, with x across the column as in the bitcell and
# y = 0 at its lower edge. The device stands with its channel width along y
# and its gate bar at the top, pushed to the right so that its gate lies under
# the RBL track. A VSS strap on Metal1 along the lower edge reaches both side
# edges, where it merges with the mirrored neighbour's, and RBL runs through
# on Metal2 on the bitcell's RBL track.
# Type n stands above a sense pair. A substrate tie stands at the left edge,
# the strap joins the source, the drain and the tie, and the VDD track carries
# no Metal2, so the precharge's VDD can pass through.
# Type p stands above the empty sense slot of a replica column. Its NWell
# starts at the lower edge and reaches the right and upper edges, where it
# merges with the mirrored neighbour's and the precharge's, and the
# precharge's NWell tie ties it. A VDD strap on Metal1 above the VSS strap
# joins the source and the drain, and VDD runs on Metal2 on the VDD track up
# to the upper edge, where it meets the precharge's.
# Returns the height, the VSS strap and the NWell (empty for type n).
proc rbl_load::draw {{params {}}} {
    set p [fet::typed [rbl_load::defaults] $params rbl_load::draw]
    dict with p {}
    set g [bitcell::geometry {}]
    set width [dict get $g width]
    set x_rbl [dict get $g d_mid]
    set rail_half [dict get $g rail_half]
    set cut $rules::cont
    set pitch [expr {$cut + $rules::cont_space}]

    # Plan the device, its source and drain left to the straps drawn below
    # A pfet keeps only its NWell enclosure from the lower edge.
    set device [list type $type w $w l $l fingers 1 gate_bar top source_strap none drain_strap none]
    lassign [fet::plan $device] shapes plan
    lassign [dict get $plan diffusion] - - length
    lassign [dict get $plan box] - - - poly_top
    set y_fet [expr {$type eq "n" ? $rbl_load::bottom_space : $rules::nw_enc_pact}]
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

    # Place the diffusion at the right edge, which puts the gate under the RBL track
    # An nfet keeps half an Activ space from the edge, so that the mirrored
    # neighbour's diffusion keeps the Activ space. A pfet keeps its NWell
    # enclosure, and its NWell keeps half an NWell space from the left edge.
    # Two cells mirrored about that edge then keep the NWell space, and the
    # substrate tie of a data column's load beside it stays clear of the NWell.
    if {$type eq "n"} {
        set x_fet [expr {$width - $rules::act_space / 2 - $length}]
        set tie_psd_right [expr {$rbl_load::tie_inset + $rbl_load::tie_width + $rules::psd_ptap_enc}]
        if {$x_fet < $tie_psd_right + $rules::psd_to_nact} {
            error "rbl_load::draw: an nfet of $length nm along the column does not fit beside the tie in $width nm"
        }
    } else {
        set x_fet [expr {$width - $rules::nw_enc_pact - $length}]
        set well_left [expr {$x_fet - $rules::nw_enc_pact}]
        if {$well_left < $rules::nw_space / 2} {
            error "rbl_load::draw: a pfet of $length nm along the column does not fit in its NWell in $width nm"
        }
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

    # Heights of the VSS strap and of the pfet's VDD strap a Metal1 space above it
    # The sense pair's upper rail stops one pSD enclosure (30 nm) below this
    # cell, and the VSS strap keeps a Metal1 space from it.
    set strap_bot [expr {$rules::m1_space - $rules::psd_ptap_enc}]
    set strap_top [expr {$strap_bot + $rules::via_drawn + 10}]
    set vdd_bot [expr {$strap_top + $rules::m1_space}]

    # Draw the device with its contacts, and without the plan's gate contact and its Metal1
    # The pfet's source and drain start at its VDD strap, and the cell's NWell
    # takes the place of the plan's.
    if {$type eq "p"} {
        lassign [rbl_load::raised $shapes $plan [expr {$vdd_bot - $y_fet}]] shapes plan
    }
    set gate_metal [lindex [dict get $plan gate] 0]
    lassign $gate_metal - y_cut
    set kept {}
    foreach shape $shapes {
        if {[lindex $shape 0] ni {pc nwell} && [lrange $shape 1 end] ne $gate_metal} {
            lappend kept $shape
        }
    }
    foreach left $clear {
        lappend kept [list pc $left $y_cut [expr {$left + $cut}] [expr {$y_cut + $cut}]]
    }
    set placed [fet::paint $kept $plan [list $x_fet $y_fet]]

    # VSS strap along the lower edge
    draw::rect metal1 0 $strap_bot $width $strap_top

    # Tie the source and drain to their rail
    set nwell {}
    if {$type eq "n"} {
        rbl_load::grounded $placed $strap_bot $height
    } else {
        set nwell [list $well_left 0 $width $height]
        rbl_load::supplied $placed $nwell $vdd_bot
    }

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
    return [dict create height $height strap [list 0 $strap_bot $width $strap_top] nwell $nwell]
}

# Raise the source and drain of a planned device to a floor in its own frame
# The contacts below the floor are left out, and the Metal1 lines over the
# others start at the floor. Returns the shapes and the plan.
proc rbl_load::raised {shapes plan floor} {
    set lines [concat [dict get $plan source] [dict get $plan drain]]
    set kept {}
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        if {$layer in {ndc pdc} && $y0 < $floor} {
            continue
        }
        if {$layer eq "metal1" && [list $x0 $y0 $x1 $y1] in $lines} {
            set shape [list metal1 $x0 $floor $x1 $y1]
        }
        lappend kept $shape
    }
    foreach terminal {source drain} {
        dict set plan $terminal [lmap rect [dict get $plan $terminal] {lreplace $rect 1 1 $floor}]
    }
    return [list $kept $plan]
}

# Tie the nfet's source and drain and the substrate to the VSS strap
# The substrate tie runs along the left edge, from one pSD space above the
# lower edge to the NWell space below the upper edge, because the precharge
# above brings its NWell down to the upper edge.
proc rbl_load::grounded {placed strap_bot height} {
    foreach terminal {source drain} {
        lassign [lindex [dict get $placed $terminal] 0] left - right top
        draw::rect metal1 $left $strap_bot $right $top
    }
    set tie_bot [expr {$rules::psd_space + $rules::psd_ptap_enc}]
    set tie_top [fet::floor5 [expr {$height - $rules::nw_to_ptap}]]
    set tie [fet::tie [list type p length [expr {$tie_top - $tie_bot}] width $rbl_load::tie_width] \
        [list 0 1 1 0 $rbl_load::tie_inset $tie_bot]]
    lassign [dict get $tie metal] tie_left tie_m1_bot tie_right
    draw::rect metal1 $tie_left $strap_bot $tie_right $tie_m1_bot
}

# Draw the pfet's NWell and tie its source and drain to VDD
# A VDD strap on Metal1 from the floor joins the source and the drain and
# reaches the VDD track, where VDD runs on Metal2 up to the upper edge.
proc rbl_load::supplied {placed nwell floor} {
    set g [bitcell::geometry {}]
    set x_vdd [dict get $g x_vdd]
    set rail_half [dict get $g rail_half]
    set height [lindex $nwell 3]
    draw::rect nwell {*}$nwell

    # VDD strap over the source and the drain
    lassign [lindex [dict get $placed source] 0] source_left
    lassign [lindex [dict get $placed drain] 0] - - drain_right
    set pad [expr {($rules::via_drawn + 2 * $rules::via_endcap) / 2}]
    set top [expr {$floor + $rules::via_drawn + 10}]
    draw::rect metal1 [expr {min($source_left, $x_vdd - $pad)}] $floor \
        [expr {max($drain_right, $x_vdd + $pad)}] $top

    # VDD on Metal2 on the VDD track, up from the strap
    set y_vdd [expr {($floor + $top) / 2}]
    draw::via via1 $x_vdd $y_vdd {h v}
    draw::rect metal2 [expr {$x_vdd - $rail_half}] $y_vdd [expr {$x_vdd + $rail_half}] $height
    draw::label VDD metal2 $x_vdd [expr {$height - 200}] 1
}

# The load capacitor as a block
proc rbl_load {{params {}}} {
    rbl_load::draw $params
}
