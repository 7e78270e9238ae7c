# Multi-finger MOSFET and tie strips

namespace eval fet {}

# Sizes and options of one device, lengths in nanometres
# The fingers stand along y and follow each other along x. Each source or
# drain region holds contact_rows lines of contacts along the finger, and
# first names the terminal of the leftmost region. The gates are joined by
# a poly bar at the top, the bottom or both ends of the fingers. A Metal1
# strap joins the regions of the source or of the drain at the top or the
# bottom, or is left out (none) for the caller to route.
proc fet::defaults {} {
    return {type n w 1000 l 130 fingers 1 contact_rows 1 gate_bar top
        source_strap bottom drain_strap top strap_width 200 first source}
}

# Sizes of a tie strip: p ties the substrate, n ties an NWell
proc fet::tie_defaults {} {
    return {type p length 1000 width 300}
}

# Round down to the 5 nm grid
proc fet::floor5 {value} {
    return [expr {int(floor($value / 5.0)) * 5}]
}

# Round up to the 5 nm grid
proc fet::ceil5 {value} {
    return [expr {int(ceil($value / 5.0)) * 5}]
}

# Lengthen a Metal1 line of a given width about its middle to the minimum Metal1 area
# Returns its new ends
proc fet::lengthen {low high width} {
    set least [fet::ceil5 [expr {double($rules::m1_area) / $width}]]
    set grow [fet::ceil5 [expr {($least - ($high - $low)) / 2.0}]]
    if {$grow > 0} {
        return [list [expr {$low - $grow}] [expr {$high + $grow}]]
    }
    return [list $low $high]
}

# Merge parameters over their defaults and refuse unknown keys
proc fet::merge {defaults params caller} {
    if {[llength $params] % 2} {
        error "$caller: the parameters are not a dict: $params"
    }
    dict for {key value} $params {
        if {![dict exists $defaults $key]} {
            error "$caller: unknown parameter $key"
        }
    }
    return [dict merge $defaults $params]
}

# Merge the parameters of a device or tie and refuse a type other than n or p
proc fet::typed {defaults params caller} {
    set p [fet::merge $defaults $params $caller]
    if {[dict get $p type] ni {n p}} {
        error "$caller: type must be n or p, not [dict get $p type]"
    }
    return $p
}

# Check that a length is a whole number of nanometres on the grid and large enough
proc fet::check_length {caller what value least} {
    if {![string is integer -strict $value]} {
        error "$caller: $what $value is not a whole number of nanometres"
    }
    if {$value % 5} {
        error "$caller: $what $value nm is off the 5 nm grid"
    }
    if {$value < $least} {
        error "$caller: $what $value nm is under the minimum of $least nm"
    }
}

# Check the parameters of a device and return them merged with the defaults
proc fet::checked {params} {
    set caller fet::draw
    set p [fet::typed [fet::defaults] $params $caller]
    dict with p {}
    fet::check_length $caller "finger width" $w $rules::act_width
    fet::check_length $caller "gate length" $l $rules::gate_length
    fet::check_length $caller "strap width" $strap_width $rules::m1_width
    foreach {key value} [list fingers $fingers contact_rows $contact_rows] {
        if {![string is integer -strict $value] || $value < 1} {
            error "$caller: $key must be a whole number of at least 1, not $value"
        }
    }
    if {$gate_bar ni {top bottom both}} {
        error "$caller: gate_bar must be top, bottom or both, not $gate_bar"
    }
    foreach key {source_strap drain_strap} {
        if {[dict get $p $key] ni {top bottom none}} {
            error "$caller: $key must be top, bottom or none, not [dict get $p $key]"
        }
    }
    if {$source_strap eq $drain_strap && $source_strap ne "none"} {
        error "$caller: the source and drain straps cannot both go at the $source_strap in Metal1"
    }
    if {$first ni {source drain}} {
        error "$caller: first must be source or drain, not $first"
    }
    return $p
}

# Plan the shapes of one device in its own frame without drawing them
# The channel runs from y = 0 to w and the diffusion from x = 0 to its
# length. Returns shapes, a list of {layer x0 y0 x1 y1}, and the terminals:
# gate, source and drain as lists of Metal1 rectangles (one for each bar or
# region), source_strap and drain_strap (a rectangle or empty), diffusion,
# nwell (empty for an nfet) and box, the extent of every shape.
proc fet::plan {params} {
    set p [fet::checked $params]
    dict with p {}
    set cut $rules::cont
    set pitch [expr {$cut + $rules::cont_space}]
    set enclosure $rules::act_enc_cont
    set endcap $rules::m1_cont_endcap
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set shapes {}

    # Lengths along x of the contact group and of the regions
    # A finger too narrow to enclose a contact gets a wider pad around its
    # contacts, which keeps the poly to diffusion space from the gates.
    set group [expr {$contact_rows * $cut + ($contact_rows - 1) * $rules::cont_space}]
    set pad_width [expr {$cut + 2 * $enclosure}]
    set dogbone [expr {$w < $pad_width}]
    set to_gate [expr {$dogbone ? $enclosure + $rules::poly_to_act : $rules::cont_to_gate}]
    set inner [expr {$group + 2 * $to_gate}]
    set outer [expr {$group + $to_gate + $enclosure}]
    set length [expr {2 * $outer + $fingers * $l + ($fingers - 1) * $inner}]

    # Diffusion, with the pads of a narrow finger
    lappend shapes [list $diff 0 0 $length $w]
    set act_bot 0
    set act_top $w
    if {$dogbone} {
        set act_bot [fet::floor5 [expr {($w - $pad_width) / 2.0}]]
        set act_top [expr {$act_bot + $pad_width}]
    }

    # Contact lines along y in every region
    if {$dogbone} {
        set count 1
        set first_y [expr {$act_bot + $enclosure}]
    } else {
        set count [expr {($w - 2 * $enclosure - $cut) / $pitch + 1}]
        set span [expr {$count * $cut + ($count - 1) * $rules::cont_space}]
        set first_y [fet::floor5 [expr {($w - $span) / 2.0}]]
    }
    set last_y [expr {$first_y + ($count - 1) * $pitch + $cut}]

    # Metal1 of a region covers its contacts with endcaps along y, and is
    # lengthened for the minimum Metal1 area
    lassign [fet::lengthen [expr {$first_y - $endcap}] [expr {$last_y + $endcap}] $group] \
        column_bot column_top

    # Regions and gates from left to right
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gates [expr {$outer + $i * ($l + $inner)}]
    }
    set regions {source {} drain {}}
    set names [expr {$first eq "source" ? {source drain} : {drain source}}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set left [expr {$i == 0 ? 0 : [lindex $gates [expr {$i - 1}]] + $l}]
        set right [expr {$i == $fingers ? $length : [lindex $gates $i]}]
        set low [expr {$i == 0 ? $enclosure : $left + $to_gate}]
        dict lappend regions [lindex $names [expr {$i % 2}]] [list $low [expr {$low + $group}]]

        # Pad of a narrow finger, kept off the gates by the poly space
        if {$dogbone} {
            set pad_left [expr {$i == 0 ? 0 : $left + $rules::poly_to_act}]
            set pad_right [expr {$i == $fingers ? $length : $right - $rules::poly_to_act}]
            lappend shapes [list $diff $pad_left $act_bot $pad_right $act_top]
        }

        # Contacts of the region
        for {set row 0} {$row < $contact_rows} {incr row} {
            set cx [expr {$low + $row * $pitch}]
            for {set k 0} {$k < $count} {incr k} {
                set cy [expr {$first_y + $k * $pitch}]
                lappend shapes [list $contact $cx $cy [expr {$cx + $cut}] [expr {$cy + $cut}]]
            }
        }
    }

    # Straps beyond the ends of the regions, one Metal1 space from the other terminal
    set m1_top $column_top
    set m1_bot $column_bot
    set reach {}
    foreach terminal {source drain} {
        set side [dict get $p ${terminal}_strap]
        set spans [dict get $regions $terminal]
        dict set reach $terminal [list $column_bot $column_top]
        dict set terminals ${terminal}_strap {}
        if {$side eq "none"} {
            continue
        }
        set left [lindex $spans 0 0]
        set right [lindex $spans end 1]
        if {$side eq "top"} {
            set bot [expr {$column_top + $rules::m1_space}]
            set top [expr {$bot + $strap_width}]
            set m1_top $top
            dict set reach $terminal [list $column_bot $top]
        } else {
            set top [expr {$column_bot - $rules::m1_space}]
            set bot [expr {$top - $strap_width}]
            set m1_bot $bot
            dict set reach $terminal [list $bot $column_top]
        }
        set strap [list $left $bot $right $top]
        lappend shapes [list metal1 {*}$strap]
        dict set terminals ${terminal}_strap $strap
    }
    foreach terminal {source drain} {
        set rects {}
        lassign [dict get $reach $terminal] bot top
        foreach span [dict get $regions $terminal] {
            lassign $span left right
            lappend rects [list $left $bot $right $top]
            lappend shapes [list metal1 $left $bot $right $top]
        }
        dict set terminals $terminal $rects
    }

    # Gate contacts on each bar, one above every finger, the lower bar first
    # The bar keeps the poly contact space from the diffusion and a Metal1
    # space from the straps and regions
    set poly_bot [expr {-$rules::poly_endcap}]
    set poly_top [expr {$w + $rules::poly_endcap}]
    set bars {}
    if {$gate_bar in {bottom both}} {
        set contact_top [expr {min($m1_bot - $rules::m1_space, $act_bot - $rules::cont_poly_to_act)}]
        lappend bars [expr {$contact_top - $cut}]
        set poly_bot [expr {$contact_top - $cut - $rules::poly_enc_cont}]
    }
    if {$gate_bar in {top both}} {
        set contact_bot [expr {max($m1_top + $rules::m1_space, $act_top + $rules::cont_poly_to_act)}]
        lappend bars $contact_bot
        set poly_top [expr {$contact_bot + $cut + $rules::poly_enc_cont}]
    }
    set offset [fet::floor5 [expr {($l - $cut) / 2.0}]]
    set cut_left [expr {[lindex $gates 0] + $offset}]
    set cut_right [expr {[lindex $gates end] + $offset + $cut}]
    set bar_left [expr {min([lindex $gates 0], $cut_left - $rules::poly_enc_cont)}]
    set bar_right [expr {max([lindex $gates end] + $l, $cut_right + $rules::poly_enc_cont)}]
    lassign [fet::lengthen [expr {$cut_left - $endcap}] [expr {$cut_right + $endcap}] $cut] \
        metal_left metal_right
    dict set terminals gate {}
    foreach cy $bars {
        lappend shapes [list poly $bar_left [expr {$cy - $rules::poly_enc_cont}] \
            $bar_right [expr {$cy + $cut + $rules::poly_enc_cont}]]
        foreach gate_left $gates {
            set cx [expr {$gate_left + $offset}]
            lappend shapes [list pc $cx $cy [expr {$cx + $cut}] [expr {$cy + $cut}]]
        }
        set metal [list $metal_left $cy $metal_right [expr {$cy + $cut}]]
        lappend shapes [list metal1 {*}$metal]
        dict lappend terminals gate $metal
    }

    # Gate fingers from end cap or bar to end cap or bar
    foreach gate_left $gates {
        lappend shapes [list poly $gate_left $poly_bot [expr {$gate_left + $l}] $poly_top]
    }

    # NWell of a pfet
    dict set terminals diffusion [list 0 $act_bot $length $act_top]
    dict set terminals nwell {}
    if {$type eq "p"} {
        set well $rules::nw_enc_pact
        set nwell [list [expr {-$well}] [expr {$act_bot - $well}] \
            [expr {$length + $well}] [expr {$act_top + $well}]]
        lappend shapes [list nwell {*}$nwell]
        dict set terminals nwell $nwell
    }

    dict set terminals box [fet::extent $shapes]
    return [list $shapes $terminals]
}

# Bounding box of a list of shapes
proc fet::extent {shapes} {
    set first [lindex $shapes 0]
    lassign [lrange $first 1 end] left bottom right top
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set bottom [expr {min($bottom, $y0)}]
        set right [expr {max($right, $x1)}]
        set top [expr {max($top, $y1)}]
    }
    return [list $left $bottom $right $top]
}

# Frame of a placement, given as a point {x y} or as a frame of six numbers
proc fet::frame {placement} {
    switch -- [llength $placement] {
        2 {
            return [draw::move {*}$placement]
        }
        6 {
            return $placement
        }
    }
    error "fet: a placement is {x y} or a frame of six numbers, not {$placement}"
}

# Map a rectangle through a frame, keeping its corners in order
proc fet::place {frame rect} {
    if {$rect eq ""} {
        return {}
    }
    lassign $rect x0 y0 x1 y1
    lassign [draw::apply $frame $x0 $y0] ax0 ay0
    lassign [draw::apply $frame $x1 $y1] ax1 ay1
    return [list [expr {min($ax0, $ax1)}] [expr {min($ay0, $ay1)}] \
        [expr {max($ax0, $ax1)}] [expr {max($ay0, $ay1)}]]
}

# Paint planned shapes through a placement and return the terminals in the caller's frame
proc fet::paint {shapes terminals placement} {
    set frame [fet::frame $placement]
    draw::within $frame {
        foreach shape $shapes {
            draw::rect {*}$shape
        }
    }
    set placed {}
    dict for {key value} $terminals {
        if {$key in {gate source drain}} {
            dict set placed $key [lmap rect $value {fet::place $frame $rect}]
        } else {
            dict set placed $key [fet::place $frame $value]
        }
    }
    return $placed
}

# Draw one device at a placement in the current edit cell
# The placement is a point {x y} for the diffusion's lower left corner, or a
# frame (draw::transpose turns the fingers to run along x). Returns the
# terminals of fet::plan in the caller's frame.
proc fet::draw {params {placement {0 0}}} {
    lassign [fet::plan $params] shapes terminals
    return [fet::paint $shapes $terminals $placement]
}

# Plan a tie strip along x from x = 0 to its length and from y = 0 to its width
# A p tie is a substrate tie, an n tie an NWell tie inside its own NWell.
# Returns its shapes and the terminals metal (the Metal1 over the contacts),
# diffusion, nwell and box.
proc fet::tie_plan {params} {
    set caller fet::tie
    set p [fet::typed [fet::tie_defaults] $params $caller]
    dict with p {}
    set pad [expr {$rules::cont + 2 * $rules::act_enc_cont}]
    fet::check_length $caller "width" $width $pad
    fet::check_length $caller "length" $length $pad
    if {$width % 10} {
        error "$caller: width $width nm does not centre the contacts on the 5 nm grid"
    }
    if {$length * $width < $rules::act_area} {
        error "$caller: a tie of $length by $width nm is under the minimum Activ area of $rules::act_area nm2"
    }
    set grown [expr {2 * $rules::psd_ptap_enc}]
    if {$type eq "p" && ($length + $grown) * ($width + $grown) < $rules::psd_area} {
        error "$caller: a p tie of $length by $width nm is under the minimum pSD area of $rules::psd_area nm2"
    }
    set diff [expr {$type eq "p" ? "psd" : "nsd"}]
    set contact [expr {$type eq "p" ? "psc" : "nsc"}]
    set shapes [list [list $diff 0 0 $length $width]]

    # Contacts along the strip, under one line of Metal1
    set pitch [expr {$rules::cont + $rules::cont_space}]
    set inset [expr {$rules::cont / 2 + $rules::act_enc_cont}]
    set count [expr {($length - 2 * $inset) / $pitch + 1}]
    set y [expr {$width / 2}]
    set half [expr {$rules::cont / 2}]
    set first [fet::floor5 [expr {($length - ($count - 1) * $pitch) / 2.0}]]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$first + $i * $pitch}]
        lappend shapes [list $contact [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]]
    }
    set reach [expr {$half + $rules::m1_cont_endcap}]
    lassign [fet::lengthen [expr {$first - $reach}] \
        [expr {$first + ($count - 1) * $pitch + $reach}] $rules::cont] left right
    set metal [list $left [expr {$y - $half}] $right [expr {$y + $half}]]
    lappend shapes [list metal1 {*}$metal]

    # NWell around an NWell tie
    set nwell {}
    if {$type eq "n"} {
        set well $rules::nw_enc_ntap
        set nwell [list [expr {-$well}] [expr {-$well}] [expr {$length + $well}] [expr {$width + $well}]]
        lappend shapes [list nwell {*}$nwell]
    }
    set terminals [dict create metal $metal diffusion [list 0 0 $length $width] nwell $nwell \
        box [fet::extent $shapes]]
    return [list $shapes $terminals]
}

# Draw a tie strip at a placement and return its terminals in the caller's frame
proc fet::tie {params {placement {0 0}}} {
    lassign [fet::tie_plan $params] shapes terminals
    return [fet::paint $shapes $terminals $placement]
}
