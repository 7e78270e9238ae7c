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
# other device has the gate length length. In the detector, detector sizes
# the inverter on RBL, done the DONE_N buffer and driver the DONE driver.
proc sense_pair::defaults {} {
    return {
        length 130
        high_p_width 4000 high_p_fingers 2 high_n_width 150 high_n_length 1000
        out_p_width 1000 out_n_width 500
        low_p_width 500 low_n_width 24000 low_n_fingers 8
        fast_p_width 300 fast_n_width 2000
        detector_p_width 3000 detector_n_width 18000 detector_n_fingers 6
        done_p_width 1000 done_n_width 6000 done_n_fingers 2
        driver_p_width 2000 driver_n_width 1000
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

# Metal1 along the RBL gate row from the nfet's first gate to the RBL via
proc sense_pair::rbl_row {nfet x_rbl y_rbl} {
    lassign [sense_pair::span [dict get $nfet gate] x] row_left
    draw::rect metal1 $row_left $y_rbl [expr {$x_rbl + $sense_pair::pad / 2}] [expr {$y_rbl + $rules::cont}]
    draw::via via1 $x_rbl [expr {$y_rbl + $rules::cont / 2}]
}

# Join an inverter's two drain straps at x with a Metal1 pad and a via1 on
# each strap, and return the y of the nfet's and the pfet's via
proc sense_pair::drains {nfet pfet x} {
    lassign [dict get $nfet drain_strap] strap_left strap_bot strap_right strap_top
    draw::rect metal1 [expr {min($strap_left, $x - $sense_pair::pad / 2)}] $strap_bot \
        [expr {max($strap_right, $x + $sense_pair::pad / 2)}] $strap_top
    set y_n [expr {($strap_bot + $strap_top) / 2}]
    draw::via via1 $x $y_n
    lassign [dict get $pfet drain_strap] - strap_bot - strap_top
    set y_p [expr {($strap_bot + $strap_top) / 2}]
    draw::via via1 $x $y_p
    return [list $y_n $y_p]
}

# Draw one inverter stage around its gate row
# Each device is {type width length fingers x}. The nfet lies on the side of
# the row given by n_side (below or above) and the pfet on the other, both
# with the bottom of their gate contacts at y_gate, so that their gate bars
# and gate Metal1 merge into one row. A Metal1 bar on the side given
# (left or right) joins the two drain straps across the row and carries the
# output.
# A stage may instead stand on two gate rows with a tie strip between its
# devices. y_gate then gives the bottom of the nfet's gate contacts and of
# the pfet's, and n_side the side of its own row on which each device lies.
# Each row's Metal1 spans the stage's row, and each device has its own bar
# across its row, at the same x, for the caller to join.
# Returns the devices (n and p), the bars (the nfet's first) and the row's
# Metal1 span along x.
proc sense_pair::stage {y_gate n_side bar_side nfet pfet} {
    if {[llength $y_gate] == 1} {
        set sides [list $n_side [expr {$n_side eq "below" ? "above" : "below"}]]
        set heights [list $y_gate $y_gate]
    } else {
        set sides $n_side
        set heights $y_gate
    }
    set gate_left {}
    set gate_right {}
    set placed {}
    foreach device [list $nfet $pfet] side $sides y $heights {
        lassign $device type width length fingers x
        # Put a lone drain on the bar's side, and keep the sources outside otherwise
        set first [expr {$fingers % 2 && $bar_side eq "left" ? "drain" : "source"}]
        set params [sense_pair::device $type $width $length $fingers $side $first]
        set terminals [sense_pair::place $params $x $y]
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
    if {[llength $y_gate] == 1} {
        lassign [sense_pair::span $straps y] bar_bot bar_top
        set bars [list [list $bar_left $bar_bot $bar_right $bar_top]]
    } else {
        # A bar for each device from its drain strap across its row
        set bars {}
        foreach strap $straps y $heights {
            set gate [list $row_left $y $row_right [expr {$y + $rules::cont}]]
            draw::rect metal1 {*}$gate
            lassign [sense_pair::span [list $strap $gate] y] bar_bot bar_top
            lappend bars [list $bar_left $bar_bot $bar_right $bar_top]
        }
    }
    foreach bar $bars {
        draw::rect metal1 {*}$bar
    }

    # Carry both drain straps to the bar
    foreach strap $straps {
        lassign $strap left bot right top
        draw::rect metal1 [expr {min($left, $bar_left)}] $bot [expr {max($right, $bar_right)}] $top
    }
    return [dict create n [dict get $placed n] p [dict get $placed p] bars $bars row $row]
}

# Draw a chain of stages from left to right, with their bars on the right
# Each stage is a name with {nfet pfet input output}, each device
# {type width length fingers}, and y_gate and n_side are those of
# sense_pair::stage. The first stage starts at x_min or further right, so
# that its row starts at row_min or further right. A stage that its left
# neighbour drives takes its input from that neighbour's bar and stands one
# Activ space from it. Any other keeps its gate row a Metal1 space, and its
# input via a Metal2 space, from the left neighbour's bar and output line,
# and takes its input from a via at its row's left end, on each of its rows
# with Metal2 joining them. Each output leaves on Metal2 from the vias on its
# bars down to the lower edge, and the sources of each device type join the
# rail given for it in rails (n or p, either left out for the caller).
# Returns the stages and the output lines by name, and the input vias by
# input, each on the stage's last row.
proc sense_pair::chain {stages y_gate n_side x_min row_min rails} {
    # A row's span along x does not depend on the sides, so the nfet's serves
    set side [lindex $n_side 0]
    lassign [lindex $stages 1] nfet pfet
    set x [expr {max($x_min, $row_min - [sense_pair::row_offset $nfet $pfet $side])}]
    set previous {}
    set drawn {}
    set inputs {}
    set outputs {}
    dict for {name spec} $stages {
        lassign $spec nfet pfet input output
        if {$previous ne ""} {
            lassign $previous left_bar left_x left_output left_right
            set x [expr {$left_right + $rules::act_space}]
            if {$left_output ne $input} {
                set offset [sense_pair::row_offset $nfet $pfet $side]
                set x [expr {max($x, [lindex $left_bar 2] + $rules::m1_space - $offset,
                    $left_x + $rules::m2_width / 2 + $rules::m2_space - $offset)}]
            }
        }
        set stage [sense_pair::stage $y_gate $n_side right [list {*}$nfet $x] [list {*}$pfet $x]]
        dict set drawn $name $stage
        lassign [dict get $stage row] row_left
        set bars [dict get $stage bars]

        # Take the input from the left neighbour's bar, or from a via at the row's left end
        if {$previous ne "" && $left_output eq $input} {
            foreach y $y_gate {
                draw::rect metal1 [lindex $left_bar 2] $y $row_left [expr {$y + $rules::cont}]
            }
        } else {
            set via_x [expr {$row_left + $sense_pair::pad / 2}]
            foreach y $y_gate {
                set via_y [expr {$y + $rules::cont / 2}]
                draw::via via1 $via_x $via_y
            }
            if {[llength $y_gate] > 1} {
                sense_pair::wire $via_x [expr {[lindex $y_gate 0] + $rules::cont / 2}] $via_x $via_y
            }
            dict set inputs $input [list $via_x $via_y]
        }

        # Carry the output down to the lower edge on Metal2
        set out_top 0
        foreach bar $bars {
            lassign [sense_pair::middle $bar] out_x out_y
            draw::via via1 $out_x $out_y v
            set out_top [expr {max($out_top, $out_y + $sense_pair::pad / 2)}]
        }
        set line [list [expr {$out_x - $rules::m2_width / 2}] 0 \
            [expr {$out_x + $rules::m2_width / 2}] $out_top]
        draw::rect metal2 {*}$line
        dict set outputs $output $line

        # Join the sources to the ties
        dict for {type rail} $rails {
            sense_pair::drop [dict get $stage $type source_strap] $rail
        }
        set right [tcl::mathfunc::max [lindex [dict get $stage n diffusion] 2] \
            [lindex [dict get $stage p diffusion] 2]]
        set previous [list [lindex $bars 0] $out_x $output $right]
    }
    return [dict create stages $drawn inputs $inputs outputs $outputs]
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
    set small {}
    foreach {name wn wp input output} [list \
            fast $fast_n_width $fast_p_width low_y NAND \
            and $out_n_width $out_p_width NAND AND \
            nor $out_n_width $out_p_width high_y NOR \
            or $out_n_width $out_p_width NOR OR] {
        dict set small $name [list [list n $wn $length 1] [list p $wp $length 1] $input $output]
    }

    # Substrate tie along the lower edge
    set psd_grow $rules::psd_ptap_enc
    set lower_rail [sense_pair::rail p $psd_grow $width]
    lassign $lower_rail - - - lower_top

    # Place the small row so that its lowest nfet keeps the pSD space from the tie
    set lowest {}
    dict for {name spec} $small {
        lassign [lindex $spec 0] - wn
        set plan [sense_pair::place [sense_pair::device n $wn $length 1 below source] 0 0 0]
        lappend lowest [lindex [dict get $plan diffusion] 1]
    }
    set y_small [expr {$lower_top + $tie_to_fet - [tcl::mathfunc::min {*}$lowest]}]

    # Draw the small stages
    # The first stage keeps its input via a Metal2 space from the VSS line.
    set chain [sense_pair::chain $small $y_small below $margin \
        [expr {$vss_right + $rules::m2_space}] [list n $lower_rail]]
    array set stages [dict get $chain stages]
    set inputs [dict get $chain inputs]
    set outputs [dict get $chain outputs]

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
    sense_pair::rbl_row $low_nfet $x_rbl $y_rbl

    # Low-trip output: both drain straps and a Metal2 line down to the fast stage
    set y_low_n [lindex [sense_pair::drains $low_nfet $low_pfet $low_x] 0]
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
# From the lower edge up: a substrate tie, the nfets of the DONE_N buffer
# and the DONE driver below their gate row, the NWell tie, the two stages'
# pfets below their own gate row with the detector inverter's pfet below
# the RBL row, the inverter's wide nfet above the RBL row, and a substrate
# tie. Each stage has its nfet and pfet on two rows with the NWell tie
# between them, so that the cell stays within the sense pair's height. The
# stages stand on the left, and the inverter's wide nfet on the right under
# the RBL track. DONE and DONE_N leave on Metal2 through the lower edge.
proc sense_pair::draw_detector {p} {
    dict with p {}
    set g [bitcell::geometry {}]
    set width [dict get $g width]
    set x_rbl [dict get $g d_mid]
    set space $rules::m1_space
    set tie_to_fet [expr {$rules::psd_ptap_enc + $rules::psd_to_nfet}]
    set ntie_to_pfet [expr {$rules::psd_to_ntap + $rules::psd_enc_pfet}]
    set margin 350

    # VSS line on Metal2 near the left edge, as in the sense pair
    set x_vss [expr {$rules::m2_space / 2 + $rules::m2_width / 2}]
    set vss_right [expr {$x_vss + $rules::m2_width / 2}]

    # The DONE_N buffer takes DET_Y, and the DONE driver takes DONE_N from the buffer's bar
    set small [dict create \
        done [list [list n $done_n_width $length $done_n_fingers] [list p $done_p_width $length 1] \
            det_y DONE_N] \
        driver [list [list n $driver_n_width $length 1] [list p $driver_p_width $length 1] \
            DONE_N DONE]]

    # Diffusion of each of the stages' devices below a gate row at y = 0
    set diffusions {n {} p {}}
    dict for {name spec} $small {
        foreach device [lrange $spec 0 1] {
            lassign $device type w l fingers
            set params [sense_pair::device $type $w $l $fingers below source]
            dict lappend diffusions $type [dict get [sense_pair::place $params 0 0 0] diffusion]
        }
    }

    # Substrate tie along the lower edge, and the nfets' row with the lowest
    # nfet the pSD space from it
    set psd_grow $rules::psd_ptap_enc
    set lower_rail [sense_pair::rail p $psd_grow $width]
    lassign $lower_rail - - - lower_top
    set y_small [expr {$lower_top + $tie_to_fet - \
        [tcl::mathfunc::min {*}[lmap rect [dict get $diffusions n] {lindex $rect 1}]]}]

    # NWell tie above the nfets' row
    # Its Metal1 keeps a Metal1 space from the input via's pad on the row, its
    # diffusion the poly space from the row's gate bars, and its NWell the
    # NWell space from the nfets.
    set pad_top [expr {$y_small + $rules::cont / 2 + $sense_pair::strap / 2}]
    set poly_top [expr {$y_small + $rules::cont + $rules::poly_enc_cont}]
    set n_top [expr {$y_small + \
        [tcl::mathfunc::max {*}[lmap rect [dict get $diffusions n] {lindex $rect 3}]]}]
    set y_ntie [expr {max($pad_top + $space, $poly_top + $rules::poly_to_act,
        $n_top + $rules::nw_to_nact + $rules::nw_enc_ntap)}]
    set vdd_rail [sense_pair::rail n $y_ntie $width]
    lassign $vdd_rail - - - vdd_top

    # Gate rows of the stages' pfets and of the RBL, with the lowest pfet of
    # each the pSD space from the NWell tie
    set y_p [expr {$vdd_top + $ntie_to_pfet - \
        [tcl::mathfunc::min {*}[lmap rect [dict get $diffusions p] {lindex $rect 1}]]}]
    set det_n [sense_pair::device n $detector_n_width $length $detector_n_fingers above source]
    set det_p [sense_pair::device p $detector_p_width $length 1 below drain]
    lassign [dict get [sense_pair::place $det_p 0 0 0] diffusion] - det_p_bot
    set y_rbl [expr {$vdd_top + $ntie_to_pfet - $det_p_bot}]
    if {$y_p + $rules::cont + 2 * $rules::poly_enc_cont + $rules::poly_space > $y_rbl} {
        error "sense_pair::draw_detector: the stages' pfets reach the RBL row"
    }

    # Both stages on their two rows, the first with its input via a Metal2
    # space from the VSS line
    set chain [sense_pair::chain $small [list $y_small $y_p] {below below} $margin \
        [expr {$vss_right + $rules::m2_space}] [list n $lower_rail p $vdd_rail]]
    set outputs [dict get $chain outputs]
    lassign [dict get $chain inputs det_y] input_x input_y
    set last [dict get $chain stages driver]

    # Wide nfet of the detector inverter above the RBL row, ending a margin from the right edge
    set det_n_length [lindex [dict get [sense_pair::place $det_n 0 0 0] diffusion] 2]
    set det_n_x [expr {$width - $margin - $det_n_length}]
    set det_nfet [sense_pair::place $det_n $det_n_x $y_rbl]

    # Its pfet below the RBL row, on the wide nfet's finger grid, so that their
    # gate contacts coincide, as far left as the stages allow
    # Its drain lies left of its gate, and the Metal2 from it keeps the Metal2
    # space from the RBL via.
    lassign [sense_pair::cuts $det_n] first_cut second_cut
    set pitch [expr {$second_cut - $first_cut}]
    set det_p_x [expr {$det_n_x + $first_cut - [lindex [sense_pair::cuts $det_p] 0]}]
    set plan [sense_pair::place $det_p 0 $y_rbl 0]
    set metal_left [tcl::mathfunc::min {*}[lmap rect [concat [dict get $plan source] \
        [dict get $plan drain]] {lindex $rect 0}]]
    set act_least [expr {[lindex [dict get $last p diffusion] 2] + $rules::act_space}]
    set metal_least [expr {[lindex [dict get $last bars] end 2] + $space}]
    while {$det_p_x < $act_least || $det_p_x + $metal_left < $metal_least} {
        incr det_p_x $pitch
    }
    lassign [sense_pair::middle [lindex [dict get $plan drain] 0]] det_x
    incr det_x $det_p_x
    if {$det_x + $sense_pair::pad / 2 + $rules::m2_space > $x_rbl - $sense_pair::pad / 2} {
        error "sense_pair::draw_detector: the detector's pfet finds no place left of the RBL via"
    }
    set det_pfet [sense_pair::place $det_p $det_p_x $y_rbl]
    sense_pair::drop [dict get $det_pfet source_strap] $vdd_rail

    # NWell across the cell from the NWell tie to the pfets
    set well_top 0
    foreach device [list [dict get $chain stages done p] [dict get $last p] $det_pfet] {
        set well_top [expr {max($well_top, [lindex [dict get $device nwell] 3])}]
    }
    draw::rect nwell 0 [expr {$y_ntie - $rules::nw_enc_ntap}] $width $well_top

    # RBL row's gate Metal1 from the first gate to the RBL via
    set y_rbl_mid [expr {$y_rbl + $rules::cont / 2}]
    sense_pair::rbl_row $det_nfet $x_rbl $y_rbl

    # DET_Y: both drain straps, and a Metal2 line to the stages' input
    # The line runs along x at the pfet's drain strap, or higher where the
    # output lines end too close below it.
    lassign [sense_pair::drains $det_nfet $det_pfet $det_x] y_det_n y_det_p
    set y_jog $y_det_p
    dict for {name line} $outputs {
        set y_jog [expr {max($y_jog, [lindex $line 3] + $rules::m2_space + $rules::m2_width / 2)}]
    }
    sense_pair::wire $det_x $y_det_n $det_x [expr {min($y_det_p, $y_jog)}]
    sense_pair::wire $input_x $input_y $input_x $y_jog
    sense_pair::wire $input_x $y_jog $det_x $y_jog

    # Substrate tie along the upper edge
    # It keeps the pSD space from the wide nfet and a Metal1 space from its
    # drain columns, and the nfet's source strap joins it.
    set diffusion_top [lindex [dict get $det_nfet diffusion] 3]
    set column_top [lindex [sense_pair::span [dict get $det_nfet drain] y] 1]
    set y_upper [expr {max($diffusion_top + $tie_to_fet, $column_top + $space)}]
    set upper_rail [sense_pair::rail p $y_upper $width]
    lassign $upper_rail - - - upper_top
    set height [expr {$upper_top + $psd_grow}]
    sense_pair::drop [dict get $det_nfet source_strap] $upper_rail

    # RBL on Metal2 from the upper edge to the RBL row
    draw::rect metal2 [expr {$x_rbl - $rules::m2_width / 2}] [expr {$y_rbl_mid - $sense_pair::pad / 2}] \
        [expr {$x_rbl + $rules::m2_width / 2}] $height

    # VSS line joining both ties
    foreach rail [list $lower_rail $upper_rail] {
        lassign [sense_pair::middle $rail] - y
        draw::via via1 $x_vss $y v
    }
    draw::rect metal2 [expr {$x_vss - $rules::m2_width / 2}] 0 $vss_right $height

    # Probed output of the detector inverter
    draw::label DET_Y metal2 $det_x [expr {($y_det_p + $y_det_n) / 10 * 5}]

    # Ports on metal
    draw::label RBL metal2 $x_rbl [expr {$height - 200}] 1
    foreach name {DONE DONE_N} {
        lassign [dict get $outputs $name] x0 - x1
        draw::label $name metal2 [expr {($x0 + $x1) / 2}] 100 1
    }
    sense_pair::rail_label VDD $vdd_rail
    draw::label VSS metal2 $x_vss [expr {$height / 10 * 5}] 1
    return [dict create height $height vdd [list $vdd_rail] vss [list $lower_rail $upper_rail] \
        outputs $outputs]
}

# The sense pair as a block
proc sense_pair {{params {}}} {
    sense_pair::draw sense $params
}
