# Sense pair and replica detector

namespace eval sense_pair {
    # Drain straps are as tall as a Via1 pad, so a via lands on them
    variable strap 210
    # Metal1 bar that joins a stage's drains across its gate row
    variable bar 210
    # Long side of a via pad
    variable pad 290
    # Inset of a substrate tie from the side edges, so that its pSD keeps
    # half the pSD space (pSD.b) from the edge and stays in the cell
    variable tie_inset [expr {$rules::psd_space / 2 + $rules::psd_ptap_enc}]
}

# Sizes in nanometres
# Each width is the total of a device's fingers. The high-trip inverter's
# nfet is two devices of high_n_width by high_n_length in series, and every
# other device has the gate length length unless its stage gives one.
proc sense_pair::defaults {} {
    return {
        length 130
        high_p_width 4000 high_p_fingers 2 high_n_width 150 high_n_length 1000
        out_p_width 1000 out_n_width 500
        low_p_width 500 low_n_width 24000 low_n_fingers 8
        fast_p_width 300 fast_n_width 2000
        detector_length 200 detector_p_width 6000 detector_p_fingers 2 detector_n_width 1200
        done_p_width 1000 done_n_width 6000 done_n_fingers 2
    }
}

# Parameters of one device of a stage for fet::plan
# The gate bar and the drain strap face the stage's gate row, on top of a
# device below the row and under a device above it, and the source strap
# faces away. first names the terminal of the leftmost region.
proc sense_pair::device {type width length fingers side first} {
    if {$width % $fingers || ($width / $fingers) % 5} {
        error "sense_pair::device: $width nm in $fingers fingers is off the 5 nm grid"
    }
    if {$side eq "below"} {
        lassign {top bottom} toward away
    } else {
        lassign {bottom top} toward away
    }
    return [list type $type w [expr {$width / $fingers}] l $length fingers $fingers \
        gate_bar $toward drain_strap $toward source_strap $away \
        strap_width $sense_pair::strap first $first]
}

# Move every shape of a terminal dict by dx and dy
proc sense_pair::moved {terminals dx dy} {
    set frame [draw::move $dx $dy]
    set out {}
    dict for {key value} $terminals {
        if {$key in {gate source drain}} {
            dict set out $key [lmap rect $value {fet::place $frame $rect}]
        } elseif {$key ne "origin"} {
            dict set out $key [fet::place $frame $value]
        }
    }
    return $out
}

# Terminals of a device with its diffusion from x and the bottom of its gate contacts at y_gate
# With draw set to 1 the device is drawn too. The key origin gives the
# point where the device's frame lands, at the lower end of its channel.
proc sense_pair::place {params x y_gate {draw 1}} {
    lassign [fet::plan $params] - plan
    set y [expr {$y_gate - [lindex [dict get $plan gate] 0 1]}]
    if {$draw} {
        set terminals [fet::draw $params [list $x $y]]
    } else {
        set terminals [sense_pair::moved $plan $x $y]
    }
    dict set terminals origin [list $x $y]
    return $terminals
}

# Left end of a stage's gate row from the left end of its diffusion
proc sense_pair::row_offset {nfet pfet n_side} {
    set p_side [expr {$n_side eq "below" ? "above" : "below"}]
    set lefts {}
    foreach device [list $nfet $pfet] side [list $n_side $p_side] {
        lassign $device type width length fingers
        set params [sense_pair::device $type $width $length $fingers $side source]
        lappend lefts [lindex [sense_pair::span [dict get [sense_pair::place $params 0 0 0] gate] x] 0]
    }
    return [tcl::mathfunc::min {*}$lefts]
}

# One coordinate of every shape of a layer of a device, in its own frame
# The index picks the coordinate of each {layer x0 y0 x1 y1} shape.
proc sense_pair::coordinates {params layer index} {
    lassign [fet::plan $params] shapes
    set values {}
    foreach shape $shapes {
        if {[lindex $shape 0] eq $layer} {
            lappend values [lindex $shape $index]
        }
    }
    return $values
}

# Left ends of a device's gate contacts in its own frame, from left to right
proc sense_pair::cuts {params} {
    return [lsort -integer -unique [sense_pair::coordinates $params pc 1]]
}

# Highest poly of a device in its own frame
proc sense_pair::poly_top {params} {
    return [tcl::mathfunc::max {*}[sense_pair::coordinates $params poly 4]]
}

# Lowest and highest coordinate of a terminal's rectangles along x or y
proc sense_pair::span {rects axis} {
    set first [expr {$axis eq "x" ? 0 : 1}]
    set low [lindex $rects 0 $first]
    set high [lindex $rects 0 $first+2]
    foreach rect $rects {
        set low [expr {min($low, [lindex $rect $first])}]
        set high [expr {max($high, [lindex $rect $first+2])}]
    }
    return [list $low $high]
}

# Draw one inverter stage around its gate row
# Each device is {type width length fingers x}. The nfet lies on the side of
# the row given by n_side (below or above) and the pfet on the other, both
# with the bottom of their gate contacts at y_gate, so that their gate bars
# and gate Metal1 merge into one row. A Metal1 bar on the side given
# (left or right) joins the two drain straps across the row and carries the
# output. Returns the devices (n and p), the bar and the row's Metal1 span.
proc sense_pair::stage {y_gate n_side bar_side nfet pfet} {
    set p_side [expr {$n_side eq "below" ? "above" : "below"}]
    set gate_left {}
    set gate_right {}
    set placed {}
    foreach device [list $nfet $pfet] side [list $n_side $p_side] {
        lassign $device type width length fingers x
        # Put a lone drain on the bar's side, and keep the sources outside otherwise
        set first [expr {$fingers % 2 && $bar_side eq "left" ? "drain" : "source"}]
        set params [sense_pair::device $type $width $length $fingers $side $first]
        set terminals [sense_pair::place $params $x $y_gate]
        lassign [sense_pair::span [dict get $terminals gate] x] left right
        lappend gate_left $left
        lappend gate_right $right
        dict set placed $type $terminals
    }
    set row [list [tcl::mathfunc::min {*}$gate_left] [tcl::mathfunc::max {*}$gate_right]]

    # Bar one Metal1 space beside the gate row, across both drain straps
    lassign $row row_left row_right
    if {$bar_side eq "right"} {
        set bar_left [expr {$row_right + $rules::m1_space}]
    } else {
        set bar_left [expr {$row_left - $rules::m1_space - $sense_pair::bar}]
    }
    set bar_right [expr {$bar_left + $sense_pair::bar}]
    set straps [list [dict get $placed n drain_strap] [dict get $placed p drain_strap]]
    lassign [sense_pair::span $straps y] bar_bot bar_top
    draw::rect metal1 $bar_left $bar_bot $bar_right $bar_top

    # Carry both drain straps to the bar
    foreach strap $straps {
        lassign $strap left bot right top
        draw::rect metal1 [expr {min($left, $bar_left)}] $bot [expr {max($right, $bar_right)}] $top
    }
    return [dict create n [dict get $placed n] p [dict get $placed p] \
        bar [list $bar_left $bar_bot $bar_right $bar_top] row $row]
}

# Draw a tie strip across the cell with its Metal1 rail
# The rail reaches both side edges, where it merges with the mirrored
# neighbour's. An n tie keeps its NWell enclosure inside the cell, and its
# NWell reaches both side edges. Returns the rail.
proc sense_pair::rail {type y width} {
    set tie_width 300
    if {$type eq "p"} {
        set x $sense_pair::tie_inset
    } else {
        set x $rules::nw_enc_ntap
    }
    fet::tie [list type $type length [expr {$width - 2 * $x}] width $tie_width] [list $x $y]
    set rail [list 0 $y $width [expr {$y + $tie_width}]]
    draw::rect metal1 {*}$rail
    return $rail
}

# Label a port on a rail beside the tie's contacts
# A label over a contact would move to the contact's layer
proc sense_pair::rail_label {name rail} {
    lassign $rail x0 - x1 y1
    draw::label $name metal1 [expr {($x0 + $x1) / 10 * 5}] [expr {$y1 - 35}] 1
}

# Join a source strap to a rail with a Metal1 drop under the strap
proc sense_pair::drop {strap rail} {
    lassign $strap left bot right top
    lassign $rail - rail_bot - rail_top
    draw::rect metal1 $left [expr {min($bot, $rail_top)}] $right [expr {max($top, $rail_bot)}]
}

# Metal2 line from one point to another, as a vertical then a horizontal run
proc sense_pair::wire {x0 y0 x1 y1} {
    set half [expr {$rules::m2_width / 2}]
    draw::rect metal2 [expr {$x0 - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {$x0 + $half}] [expr {max($y0, $y1) + $half}]
    if {$x1 != $x0} {
        draw::rect metal2 [expr {min($x0, $x1) - $half}] [expr {$y1 - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {$y1 + $half}]
    }
}

# Middle of a rectangle, on the 5 nm grid
proc sense_pair::middle {rect} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 10 * 5}] [expr {($y0 + $y1) / 10 * 5}]]
}

# Draw the sense pair or the detector in the column frame
# The cell is one column pitch wide, with x across the column as in the
# bitcell and y along it, and RBL enters on Metal2 from the upper edge on
# the bitcell's RBL track. Variant sense is the sense pair of a data column
# and variant detector the detector of the replica RBL. Returns the height,
# the Metal1 rails that cross the cell (vdd and vss, a list of rails each)
# and the Metal2 lines of the outputs at the lower edge.
proc sense_pair::draw {variant {params {}}} {
    set p [fet::merge [sense_pair::defaults] $params sense_pair::draw]
    switch -- $variant {
        sense {
            return [sense_pair::draw_sense $p]
        }
        detector {
            return [sense_pair::draw_detector $p]
        }
        default {
            error "sense_pair::draw: unknown variant $variant"
        }
    }
}

# Sense pair of a data column
# From the lower edge up: a substrate tie, the row of the four small stages
# (fast, AND, NOR and OR) with their nfets below their gate row, the NWell
# tie, the row of the two inverters on RBL with their pfets below their gate
# row, the high-trip inverter's series nfets above the low-trip inverter's
# wide nfet, and a substrate tie. The outputs leave on Metal2 through the
# lower edge.
proc sense_pair::draw_sense {p} {
    dict with p {}
    set g [bitcell::geometry {}]
    set width [dict get $g width]
    set x_rbl [dict get $g d_mid]
    set space $rules::m1_space
    set tie_to_fet [expr {$rules::psd_ptap_enc + $rules::psd_to_nfet}]
    set ntie_to_pfet [expr {$rules::psd_to_ntap + $rules::psd_enc_pfet}]
    set margin 350

    # VSS line on Metal2 near the left edge
    # It keeps half a Metal2 space from the edge, so that its vias keep the
    # Via1 space from those of the mirrored neighbour.
    set x_vss [expr {$rules::m2_space / 2 + $rules::m2_width / 2}]
    set vss_right [expr {$x_vss + $rules::m2_width / 2}]

    # Small stages from left to right, each with its input and output
    # A stage that its left neighbour drives takes its input from that
    # neighbour's bar, and the others from Metal2 above their gate row.
    set small [list \
        fast [list $fast_n_width $fast_p_width low_y NAND] \
        and [list $out_n_width $out_p_width NAND AND] \
        nor [list $out_n_width $out_p_width high_y NOR] \
        or [list $out_n_width $out_p_width NOR OR]]

    # Substrate tie along the lower edge
    set psd_grow $rules::psd_ptap_enc
    set lower_rail [sense_pair::rail p $psd_grow $width]
    lassign $lower_rail - - - lower_top

    # Place the small row so that its lowest nfet keeps the pSD space from the tie
    set lowest {}
    dict for {name sizes} $small {
        lassign $sizes wn wp
        set plan [sense_pair::place [sense_pair::device n $wn $length 1 below source] 0 0 0]
        lappend lowest [lindex [dict get $plan diffusion] 1]
    }
    set y_small [expr {$lower_top + $tie_to_fet - [tcl::mathfunc::min {*}$lowest]}]

    # Draw the small stages
    # The first stage keeps its input via a Metal2 space from the VSS line. A
    # stage driven by its left neighbour stands one Activ space from it. Any
    # other keeps its gate row a Metal1 space, and its input via a Metal2
    # space, from the left neighbour's bar and output line.
    lassign [dict get $small fast] wn wp
    set offset [sense_pair::row_offset [list n $wn $length 1] [list p $wp $length 1] below]
    set x [expr {max($margin, $vss_right + $rules::m2_space - $offset)}]
    set previous {}
    set inputs {}
    set outputs {}
    dict for {name sizes} $small {
        lassign $sizes wn wp input output
        set nfet [list n $wn $length 1]
        set pfet [list p $wp $length 1]
        if {$previous ne ""} {
            lassign $previous left_bar left_x left_output left_right
            set x [expr {$left_right + $rules::act_space}]
            if {$left_output ne $input} {
                set offset [sense_pair::row_offset $nfet $pfet below]
                set x [expr {max($x, [lindex $left_bar 2] + $space - $offset,
                    $left_x + $rules::m2_width / 2 + $rules::m2_space - $offset)}]
            }
        }
        set stage [sense_pair::stage $y_small below right [list {*}$nfet $x] [list {*}$pfet $x]]
        set stages($name) $stage
        lassign [dict get $stage row] row_left

        # Take the input from the left neighbour's bar, or from a via at the row's left end
        if {$previous ne "" && $left_output eq $input} {
            draw::rect metal1 [lindex $left_bar 2] $y_small $row_left [expr {$y_small + $rules::cont}]
        } else {
            set via_x [expr {$row_left + $sense_pair::pad / 2}]
            set via_y [expr {$y_small + $rules::cont / 2}]
            draw::via via1 $via_x $via_y
            dict set inputs $input [list $via_x $via_y]
        }

        # Carry the output down to the lower edge on Metal2
        lassign [sense_pair::middle [dict get $stage bar]] out_x out_y
        draw::via via1 $out_x $out_y v
        set line [list [expr {$out_x - $rules::m2_width / 2}] 0 \
            [expr {$out_x + $rules::m2_width / 2}] [expr {$out_y + $sense_pair::pad / 2}]]
        draw::rect metal2 {*}$line
        dict set outputs $output $line

        # Join the sources to the tie
        sense_pair::drop [dict get $stage n source_strap] $lower_rail
        set right [tcl::mathfunc::max [lindex [dict get $stage n diffusion] 2] \
            [lindex [dict get $stage p diffusion] 2]]
        set previous [list [dict get $stage bar] $out_x $output $right]
    }

    # NWell tie above the small row's pfets
    set highest {}
    foreach name {fast and nor or} {
        lappend highest [lindex [dict get $stages($name) p diffusion] 3]
    }
    set small_p_top [tcl::mathfunc::max {*}$highest]
    set y_ntie [expr {$small_p_top + $ntie_to_pfet}]
    set vdd_rail [sense_pair::rail n $y_ntie $width]
    lassign $vdd_rail - - - vdd_top
    foreach name {fast and nor or} {
        sense_pair::drop [dict get $stages($name) p source_strap] $vdd_rail
    }

    # RBL row: the pfets of both inverters below its gate row
    # Every gate of the row stands on the wide nfet's finger grid, so that the
    # gate contacts of the three devices coincide. The low-trip pfet has its
    # drain right of its gate, and the high-trip pfet, which shares its drain with
    # the series nfets' upper end, sits as far left as the series nfets allow.
    set low_n [sense_pair::device n $low_n_width $length $low_n_fingers above source]
    set low_p [sense_pair::device p $low_p_width $length 1 below source]
    set high_p [sense_pair::device p $high_p_width $length $high_p_fingers below source]
    set series [list type n w $high_n_width l $high_n_length fingers 2 gate_bar bottom \
        source_strap none drain_strap none first source]
    lassign [sense_pair::cuts $low_n] first_cut second_cut
    set pitch [expr {$second_cut - $first_cut}]
    set grid [expr {$margin + $first_cut}]
    set low_p_x [expr {$grid - [lindex [sense_pair::cuts $low_p] 0]}]
    lassign [fet::plan $series] - series_plan
    lassign [sense_pair::middle [lindex [dict get $series_plan source] end]] series_mid
    lassign [fet::plan $high_p] - high_plan
    lassign [sense_pair::middle [lindex [dict get $high_plan drain] 0]] high_mid
    set high_p_x [expr {$grid - [lindex [sense_pair::cuts $high_p] 0]}]
    while {$high_p_x + $high_mid - $series_mid < $margin} {
        incr high_p_x $pitch
    }
    set high_x [expr {$high_p_x + $high_mid}]
    set series_x [expr {$high_x - $series_mid}]
    set bottoms {}
    foreach params [list $low_p $high_p] x [list $low_p_x $high_p_x] {
        lappend bottoms [lindex [dict get [sense_pair::place $params $x 0 0] diffusion] 1]
    }
    set y_rbl [expr {$vdd_top + $ntie_to_pfet - [tcl::mathfunc::min {*}$bottoms]}]
    set low_pfet [sense_pair::place $low_p $low_p_x $y_rbl]
    set high_pfet [sense_pair::place $high_p $high_p_x $y_rbl]
    foreach device [list $low_pfet $high_pfet] {
        sense_pair::drop [dict get $device source_strap] $vdd_rail
    }
    lassign [sense_pair::middle [lindex [dict get $low_pfet drain] 0]] low_x

    # NWell across the cell from the small row's pfets to the RBL row's
    set well_bot $width
    set well_top 0
    foreach name {fast and nor or} {
        set well_bot [expr {min($well_bot, [lindex [dict get $stages($name) p nwell] 1])}]
    }
    foreach device [list $low_pfet $high_pfet] {
        set well_top [expr {max($well_top, [lindex [dict get $device nwell] 3])}]
    }
    draw::rect nwell 0 $well_bot $width $well_top

    # Low-trip nfet above the RBL row
    set low_nfet [sense_pair::place $low_n $margin $y_rbl]

    # RBL row's gate Metal1 from the first gate to the RBL via
    set y_rbl_mid [expr {$y_rbl + $rules::cont / 2}]
    lassign [sense_pair::span [dict get $low_nfet gate] x] row_left row_right
    draw::rect metal1 $row_left $y_rbl [expr {$x_rbl + $sense_pair::pad / 2}] [expr {$y_rbl + $rules::cont}]
    draw::via via1 $x_rbl $y_rbl_mid

    # Low-trip output: both drain straps and a Metal2 line down to the fast stage
    lassign [dict get $low_nfet drain_strap] strap_left strap_bot strap_right strap_top
    draw::rect metal1 [expr {min($strap_left, $low_x - $sense_pair::pad / 2)}] $strap_bot \
        [expr {max($strap_right, $low_x + $sense_pair::pad / 2)}] $strap_top
    set y_low_n [expr {($strap_bot + $strap_top) / 2}]
    draw::via via1 $low_x $y_low_n
    lassign [dict get $low_pfet drain_strap] - strap_bot - strap_top
    draw::via via1 $low_x [expr {($strap_bot + $strap_top) / 2}]
    lassign [dict get $inputs low_y] fast_x fast_y
    lassign [sense_pair::middle $vdd_rail] - y_jog
    sense_pair::wire $low_x $y_low_n $low_x $y_jog
    sense_pair::wire $fast_x $fast_y $fast_x $y_jog
    sense_pair::wire $fast_x $y_jog $low_x $y_jog

    # Series nfets of the high-trip inverter above the wide nfet
    # Their gate contacts keep a Metal1 space plus the overhang of the RBL
    # via's pad from the wide nfet's source strap, and their gate bar a poly
    # space from the wide nfet's fingers.
    lassign [dict get $low_nfet source_strap] source_left - source_right source_top
    set poly_top [expr {[lindex [dict get $low_nfet origin] 1] + [sense_pair::poly_top $low_n]}]
    set overhang [expr {($sense_pair::strap - $rules::cont) / 2}]
    set y_series [expr {max($source_top + $space + $overhang,
        $poly_top + $rules::poly_space + $rules::poly_enc_cont)}]
    set series_nfet [sense_pair::place $series $series_x $y_series]
    lassign [dict get $series_nfet source] vss_end high_end
    lassign [sense_pair::span [dict get $series_nfet gate] x] - series_right
    draw::rect metal1 $series_right $y_series [expr {$x_rbl + $sense_pair::pad / 2}] [expr {$y_series + $rules::cont}]
    draw::via via1 $x_rbl [expr {$y_series + $rules::cont / 2}]

    # Substrate tie along the upper edge
    # It keeps the pSD space from the series nfets' pads and gates and a
    # Metal1 space from their columns.
    set diffusion_top [lindex [dict get $series_nfet diffusion] 3]
    set channel_top [expr {[lindex [dict get $series_nfet origin] 1] + $high_n_width}]
    set column_top [lindex $high_end 3]
    set y_upper [expr {max($diffusion_top + $psd_grow + $rules::psd_to_nact,
        $channel_top + $tie_to_fet, $column_top + $space)}]
    set upper_rail [sense_pair::rail p $y_upper $width]
    lassign $upper_rail - - - upper_top
    set height [expr {$upper_top + $psd_grow}]

    # VSS: the series nfets' outer source joins the wide nfet's sources and the upper tie
    lassign $vss_end left - right
    draw::rect metal1 $left $source_top $right $y_upper

    # High-trip output: the series nfets' drain, the pfet's drain strap, and on to the NOR stage
    lassign [sense_pair::middle $high_end] - y_high_n
    draw::via via1 $high_x $y_high_n v
    lassign [dict get $high_pfet drain_strap] - strap_bot - strap_top
    draw::via via1 $high_x [expr {($strap_bot + $strap_top) / 2}]
    lassign [dict get $inputs high_y] nor_x nor_y
    sense_pair::wire $high_x $y_high_n $high_x $y_jog
    sense_pair::wire $nor_x $nor_y $nor_x $y_jog
    sense_pair::wire $nor_x $y_jog $high_x $y_jog

    # RBL on Metal2 from the upper edge to the RBL row
    draw::rect metal2 [expr {$x_rbl - $rules::m2_width / 2}] [expr {$y_rbl_mid - $sense_pair::pad / 2}] \
        [expr {$x_rbl + $rules::m2_width / 2}] $height

    # VSS line joining both ties
    foreach rail [list $lower_rail $upper_rail] {
        lassign [sense_pair::middle $rail] - y
        draw::via via1 $x_vss $y v
    }
    draw::rect metal2 [expr {$x_vss - $rules::m2_width / 2}] 0 $vss_right $height

    # Probed outputs of the two sensing inverters
    draw::label HIGH_Y metal2 $high_x [expr {($y_high_n + $y_jog) / 10 * 5}]
    draw::label LOW_Y metal2 $low_x [expr {($y_low_n + $y_jog) / 10 * 5}]

    # Ports on metal
    draw::label RBL metal2 $x_rbl [expr {$height - 200}] 1
    foreach name {OR NOR AND NAND} {
        lassign [dict get $outputs $name] x0 - x1
        draw::label $name metal2 [expr {($x0 + $x1) / 2}] 100 1
    }
    sense_pair::rail_label VDD $vdd_rail
    draw::label VSS metal2 $x_vss [expr {$height / 10 * 5}] 1
    return [dict create height $height vdd [list $vdd_rail] vss [list $lower_rail $upper_rail] \
        outputs $outputs]
}

# Detector of the replica RBL
# From the lower edge up: the NWell tie, the pfets of both stages below
# their gate row, their nfets above it, and a substrate tie. The detector
# sits on the right under the RBL track, and the DONE_N buffer on its left.
# DONE and DONE_N leave on Metal2 through the lower edge.
proc sense_pair::draw_detector {p} {
    dict with p {}
    set g [bitcell::geometry {}]
    set width [dict get $g width]
    set x_rbl [dict get $g d_mid]
    set ntie_to_pfet [expr {$rules::psd_to_ntap + $rules::psd_enc_pfet}]
    set tie_to_fet [expr {$rules::psd_ptap_enc + $rules::psd_to_nfet}]

    # NWell tie along the lower edge
    set vdd_rail [sense_pair::rail n $rules::nw_enc_ntap $width]
    lassign $vdd_rail - - - vdd_top

    # Stages with their devices
    # The detector's pfet ends a margin from the right edge, and the DONE_N
    # bar starts a margin from the left edge.
    set detector_p [list p $detector_p_width $detector_length $detector_p_fingers]
    set detector_n [list n $detector_n_width $detector_length 1]
    set done_p [list p $done_p_width $length 1]
    set done_n [list n $done_n_width $length $done_n_fingers]
    set margin 350
    set bottoms {}
    set lengths {}
    foreach device [list $detector_p $done_p] {
        lassign $device type w l fingers
        set plan [sense_pair::place [sense_pair::device $type $w $l $fingers below source] 0 0 0]
        lappend bottoms [lindex [dict get $plan diffusion] 1]
        lappend lengths [lindex [dict get $plan diffusion] 2]
    }
    set y_gate [expr {$vdd_top + $ntie_to_pfet - [tcl::mathfunc::min {*}$bottoms]}]
    set detector_x [expr {$width - $margin - [lindex $lengths 0]}]
    set offset [sense_pair::row_offset $done_n $done_p above]
    set done_x [expr {$margin - $offset + $rules::m1_space + $sense_pair::bar}]
    set detector [sense_pair::stage $y_gate above left \
        [list {*}$detector_n $detector_x] [list {*}$detector_p $detector_x]]
    set done [sense_pair::stage $y_gate above left \
        [list {*}$done_n $done_x] [list {*}$done_p $done_x]]

    # DONE: the detector's bar to the buffer's gate row
    lassign [dict get $done row] - done_right
    lassign [dict get $detector bar] bar_left
    draw::rect metal1 $done_right $y_gate $bar_left [expr {$y_gate + $rules::cont}]

    # RBL via at the right end of the detector's gate row
    lassign [dict get $detector row] - row_right
    set y_mid [expr {$y_gate + $rules::cont / 2}]
    draw::rect metal1 $row_right $y_gate [expr {$x_rbl + $sense_pair::pad / 2}] [expr {$y_gate + $rules::cont}]
    draw::via via1 $x_rbl $y_mid

    # NWell across the cell under both pfets
    set well_top 0
    foreach stage [list $detector $done] {
        set well_top [expr {max($well_top, [lindex [dict get $stage p nwell] 3])}]
        sense_pair::drop [dict get $stage p source_strap] $vdd_rail
    }
    draw::rect nwell 0 0 $width $well_top

    # Substrate tie along the upper edge
    set tops {}
    set columns {}
    foreach stage [list $detector $done] {
        lappend tops [lindex [dict get $stage n diffusion] 3]
        lappend columns [lindex [sense_pair::span [dict get $stage n drain] y] 1]
    }
    set y_upper [expr {max([tcl::mathfunc::max {*}$tops] + $tie_to_fet,
        [tcl::mathfunc::max {*}$columns] + $rules::m1_space)}]
    set vss_rail [sense_pair::rail p $y_upper $width]
    lassign $vss_rail - - - vss_top
    set height [expr {$vss_top + $rules::psd_ptap_enc}]
    foreach stage [list $detector $done] {
        sense_pair::drop [dict get $stage n source_strap] $vss_rail
    }

    # DONE and DONE_N down to the lower edge on Metal2
    set outputs {}
    foreach stage [list $detector $done] name {DONE DONE_N} {
        lassign [sense_pair::middle [dict get $stage bar]] x y
        draw::via via1 $x $y v
        set line [list [expr {$x - $rules::m2_width / 2}] 0 \
            [expr {$x + $rules::m2_width / 2}] [expr {$y + $sense_pair::pad / 2}]]
        draw::rect metal2 {*}$line
        draw::label $name metal2 $x 100 1
        dict set outputs $name $line
    }

    # RBL on Metal2 from the upper edge to the gate row
    draw::rect metal2 [expr {$x_rbl - $rules::m2_width / 2}] [expr {$y_mid - $sense_pair::pad / 2}] \
        [expr {$x_rbl + $rules::m2_width / 2}] $height

    # Ports on metal
    draw::label RBL metal2 $x_rbl [expr {$height - 200}] 1
    sense_pair::rail_label VDD $vdd_rail
    sense_pair::rail_label VSS $vss_rail
    return [dict create height $height vdd [list $vdd_rail] vss [list $vss_rail] outputs $outputs]
}

# The sense pair as a block
proc sense_pair {{params {}}} {
    sense_pair::draw sense $params
}
