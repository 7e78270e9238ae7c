# SL driver at one end of a row pair

namespace eval sl_driver {}

# Sizes in nanometres, the nfet and pfet as fingers of the given width
proc sl_driver::defaults {} {
    return {n_w 8000 n_fingers 4 p_w 1000 p_fingers 2 l 130}
}

# Draw the driver in the tile's frame, one row pair tall
# x runs along the rows with the array to the right, and y runs from the
# pair's lower bitline edge (0) to its upper one (twice the bitcell height),
# so the pair's shared SL edge lies in the middle. Both devices lie with
# their fingers along x. From left to right: the NWell tie (VDD), the pfet,
# the gate bar that both devices share (SL_SEL), the nfet and the substrate
# tie (VSS). SL leaves on Metal4 and Metal5 across the whole cell over the
# pair's strap. Metal3 is used only at the SL edge, so the word lines can
# pass through on their own tracks. Returns the width and the rails: vdd
# (the tie's Metal1), vss (the Metal2 rail) and select (the SL_SEL line).
proc sl_driver::draw {{params {}}} {
    set p [dict merge [sl_driver::defaults] $params]
    dict with p {}
    set g [bitcell::geometry {}]
    set height [expr {2 * [dict get $g height]}]
    set y_sl [dict get $g height]
    set tie_inset $rules::nw_enc_ntap
    set turned {0 1 1 0}

    # Plan the nfet first, which sets the rows of the fingers
    # An even count puts sources on both pair edges, where they meet those of
    # the pairs above and below. The straps are wide enough to hold a via.
    if {$n_fingers % 2} {
        error "sl_driver::draw: the nfet needs an even number of fingers, not $n_fingers"
    }
    set strap_width [expr {$rules::via_drawn + 10}]
    set nfet_params [list type n w $n_w l $l fingers $n_fingers gate_bar bottom \
        drain_strap bottom source_strap top strap_width $strap_width]
    lassign [fet::plan $nfet_params] nfet_shapes nfet_plan
    set n_length [lindex [dict get $nfet_plan diffusion] 2]
    set n_bot [expr {($height - $n_length) / 2}]
    if {$n_bot < 0} {
        error "sl_driver::draw: $n_fingers nfet fingers need $n_length nm, more than the pair's $height nm"
    }

    # Keep every other contact of the two outer source lines, the even ones
    # below and the odd ones above
    # The pair above meets this pair's upper line with its lower one, less
    # than a contact space away, and the stagger keeps a contact space
    # between their contacts along the line.
    set low_line $rules::act_enc_cont
    set high_line [expr {$n_length - $rules::act_enc_cont - $rules::cont}]
    set pitch [expr {$rules::cont + $rules::cont_space}]
    set rows {}
    foreach shape $nfet_shapes {
        if {[lindex $shape 0] eq "ndc"} {
            lappend rows [lindex $shape 2]
        }
    }
    set first_y [tcl::mathfunc::min {*}$rows]
    set kept {}
    foreach shape $nfet_shapes {
        lassign $shape layer x0 y0
        if {$layer eq "ndc" && $x0 in [list $low_line $high_line]} {
            set slot [expr {(($y0 - $first_y) / $pitch) % 2}]
            if {($x0 == $low_line) != ($slot == 0)} {
                continue
            }
        }
        lappend kept $shape
    }

    # NWell tie along the left edge
    set tie [fet::tie [list type n length [expr {$height - 2 * $tie_inset}] width 300] \
        [list {*}$turned $tie_inset $tie_inset]]
    lassign [dict get $tie diffusion] - - tie_right

    # pfet centred on the SL edge, one pSD enclosure of its gate from the tie
    set pfet_params [list type p w $p_w l $l fingers $p_fingers gate_bar top \
        source_strap bottom drain_strap none strap_width $strap_width]
    lassign [fet::plan $pfet_params] - pfet_plan
    set p_length [lindex [dict get $pfet_plan diffusion] 2]
    set p_left [expr {$tie_right + $rules::psd_to_ntap + $rules::psd_enc_pfet}]
    set p_bot [expr {$y_sl - $p_length / 2}]
    set pfet [fet::draw $pfet_params [list {*}$turned $p_left $p_bot]]

    # nfet with its gate bar on the pfet's, so that one bar joins every gate
    lassign [lindex [dict get $pfet_plan gate] 0] - p_bar_bot
    lassign [lindex [dict get $nfet_plan gate] 0] - n_bar_bot
    set n_left [expr {$p_left + $p_bar_bot - $n_bar_bot}]
    set nfet [fet::paint $kept $nfet_plan [list {*}$turned $n_left $n_bot]]
    lassign [dict get $nfet diffusion] - - n_right

    # NWell over the tie and the pfet, on the whole height to merge with the neighbours
    lassign [dict get $pfet nwell] - - well_right
    draw::rect nwell 0 0 $well_right $height

    # Source of the pfet joined to the tie
    lassign [dict get $tie metal] - - tie_m1_right
    lassign [dict get $pfet source_strap] p_strap_left p_strap_bot p_strap_right p_strap_top
    draw::rect metal1 $tie_m1_right $p_strap_bot $p_strap_left $p_strap_top

    # nfet's outer sources and diffusion carried to the pair edges
    # The pairs above and below meet them there, so the shared VSS
    # diffusion and Metal1 merge instead of standing too close
    set lines [lsort -integer -index 1 [dict get $nfet source]]
    lassign [lindex $lines 0] x0 - x1 y1
    draw::rect metal1 $x0 0 $x1 $y1
    lassign [lindex $lines end] x0 y0 x1
    draw::rect metal1 $x0 $y0 $x1 $height
    if {$n_bot > 0} {
        draw::rect ndiff $n_left 0 $n_right $n_bot
        draw::rect ndiff $n_left [expr {$height - $n_bot}] $n_right $height
    }

    # Substrate tie right of the nfet, one pSD space from its gates
    # Its contacts keep half a contact space from the pair edges, and its
    # diffusion runs on to the edges to merge with the neighbours'
    set p_tie_left [expr {$n_right + $rules::psd_ptap_enc + $rules::psd_to_nfet}]
    set edge_gap [expr {$rules::act_space / 2 / 5 * 5}]
    set ptie [fet::tie [list type p length [expr {$height - 2 * $edge_gap}] width 300] \
        [list {*}$turned $p_tie_left $edge_gap]]
    lassign [dict get $ptie diffusion] - - p_tie_right
    draw::rect psd $p_tie_left 0 $p_tie_right $height
    lassign [dict get $nfet source_strap] source_left - source_right
    lassign [dict get $ptie metal] ptie_m1_left - ptie_m1_right
    draw::rect metal1 $source_left 0 $ptie_m1_right $height

    # VSS rail on Metal2 over the source strap and the tie
    # The vias sit on the Metal1 between them, because a via pad on the strap
    # would stand out of it towards the nfet's drains
    set x_vss [expr {($source_right + $ptie_m1_left) / 2 / 5 * 5}]
    for {set y 400} {$y < $height - 300} {incr y 420} {
        draw::via via1 $x_vss $y v
    }
    draw::rect metal2 $source_left 0 $p_tie_right $height

    # Drains of both devices on Metal2, and up to the SL strap at the SL edge
    lassign [lindex [dict get $pfet drain] 0] - - p_drain_right
    set x_pdrain [expr {$p_drain_right - 145}]
    draw::via via1 $x_pdrain $y_sl
    lassign [dict get $nfet drain_strap] drain_left - drain_right
    set x_drain [expr {($drain_left + $drain_right) / 2}]
    for {set y [expr {$y_sl - 420}]} {$y <= $y_sl + 420} {incr y 420} {
        draw::via via1 $x_drain $y v
    }
    draw::rect metal2 [expr {$drain_left - 5}] [expr {$y_sl - 565}] \
        [expr {$drain_right + 5}] [expr {$y_sl + 565}]
    set x_stack [list $x_drain [expr {$x_drain + 420}] [expr {$x_drain + 840}]]
    draw::rect metal2 [expr {$x_pdrain - 145}] [expr {$y_sl - 100}] \
        [expr {[lindex $x_stack end] + 145}] [expr {$y_sl + 100}]
    foreach x $x_stack {
        draw::via via2 $x $y_sl
        draw::via via3 $x $y_sl
    }
    draw::rect metal3 [expr {[lindex $x_stack 0] - 145}] [expr {$y_sl - 100}] \
        [expr {[lindex $x_stack end] + 145}] [expr {$y_sl + 100}]

    # SL on Metal4 with Metal5 stacked, over the pair's strap
    set right [expr {$p_tie_right + $edge_gap}]
    set sl_bot [expr {$y_sl - 500}]
    set sl_top [expr {$y_sl + 500}]
    draw::rect metal4 0 $sl_bot $right $sl_top
    draw::rect metal5 0 $sl_bot $right $sl_top
    for {set x 500} {$x < $right - 300} {incr x 1000} {
        draw::centred via4 $x $y_sl $rules::via_drawn $rules::via_drawn
    }

    # SL_SEL enters on Metal2 near the lower edge and lands on the gate bar
    lassign [lindex [dict get $nfet gate] 0] gate_left - gate_right
    set x_gate [expr {($gate_left + $gate_right) / 2}]
    set y_select 300
    draw::via via1 $x_gate $y_select v
    draw::rect metal2 0 [expr {$y_select - 100}] [expr {$x_gate + 100}] [expr {$y_select + 100}]

    # Ports on metal
    draw::label SL_SEL metal2 100 $y_select 1
    draw::label SL metal4 [expr {$right / 10 * 5}] $y_sl 1
    draw::label VDD metal1 [expr {($p_strap_left + $p_strap_right) / 10 * 5}] $y_sl 1
    draw::label VSS metal2 [expr {$p_tie_right - 100}] $y_sl 1
    return [dict create width $right vdd [dict get $tie metal] \
        vss [list $source_left 0 $p_tie_right $height] \
        select [list 0 [expr {$y_select - 100}] [expr {$x_gate + 100}] [expr {$y_select + 100}]]]
}

# The SL driver as a block
proc sl_driver {{params {}}} {
    sl_driver::draw $params
}
