# Substrate guard ring

namespace eval guard_ring {}

# Sizes of the ring in nanometres
# The ring surrounds the rectangle from (0, 0) to (inner_width, inner_height)
# with its inner edge clearance away. A label of 1 puts the VSS port on its Metal1.
proc guard_ring::defaults {} {
    return {inner_width 6000 inner_height 4000 clearance 500 ring_width 400
        contact_pitch 400 label 0}
}

# Check the sizes of a ring and return them merged with the defaults
proc guard_ring::checked {params} {
    set caller guard_ring::draw
    set p [fet::merge [guard_ring::defaults] $params $caller]
    dict with p {}

    # Whole lengths on the grid
    foreach key {inner_width inner_height clearance ring_width contact_pitch} {
        set value [dict get $p $key]
        if {![string is integer -strict $value]} {
            error "$caller: $key $value is not a whole number of nanometres"
        }
        if {$value % 5} {
            error "$caller: $key $value nm is off the 5 nm grid"
        }
    }
    if {$label ni {0 1}} {
        error "$caller: label must be 0 or 1, not $label"
    }

    # Enclosed rectangle and clearance
    foreach key {inner_width inner_height} {
        if {[dict get $p $key] <= 0} {
            error "$caller: $key [dict get $p $key] nm is not positive"
        }
    }
    if {$clearance < 0} {
        error "$caller: clearance $clearance nm is negative"
    }

    # One contact across the ring with its Activ and Metal1 enclosures
    set enclosure [expr {max($rules::act_enc_cont, $rules::m1_cont_endcap)}]
    set least [expr {$rules::cont + 2 * $enclosure}]
    if {$ring_width < $least} {
        error "$caller: ring_width $ring_width nm is under $least nm, one contact (Cnt.a)\
            with its Activ enclosure (Cnt.c) and Metal1 endcap (M1.c1) on both sides"
    }
    set least [expr {$rules::cont + $rules::cont_space}]
    if {$contact_pitch < $least} {
        error "$caller: contact_pitch $contact_pitch nm is under $least nm, the contact\
            width (Cnt.a) plus the contact space (Cnt.b)"
    }

    # The pSD hole is the Activ hole less the pSD enclosure on each side
    set grown [expr {2 * $rules::psd_ptap_enc}]
    set hole_width [expr {$inner_width + 2 * $clearance - $grown}]
    set hole_height [expr {$inner_height + 2 * $clearance - $grown}]
    if {min($hole_width, $hole_height) < $rules::psd_space} {
        error "$caller: the pSD hole of $hole_width by $hole_height nm is under the\
            pSD space (pSD.b) of $rules::psd_space nm"
    }
    if {$hole_width * $hole_height < $rules::psd_hole_area} {
        error "$caller: the pSD hole of $hole_width by $hole_height nm is under the\
            minimum pSD enclosed area (pSD.l) of $rules::psd_hole_area nm2"
    }
    return $p
}

# Centres of a line of contacts from low to high
# The ends hold a contact each, and the contacts between them lie on the
# pitch, centred, at least a pitch from the ends.
proc guard_ring::line {low high pitch} {
    set centres [list $low]
    set length [expr {$high - $low}]
    if {$length >= 2 * $pitch} {
        set count [expr {$length / $pitch - 1}]
        set first [expr {$low + [fet::floor5 [expr {($length - ($count - 1) * $pitch) / 2.0}]]}]
        for {set i 0} {$i < $count} {incr i} {
            lappend centres [expr {$first + $i * $pitch}]
        }
    }
    lappend centres $high
    return $centres
}

# Plan the ring's shapes without drawing them
# Returns shapes, a list of {layer x0 y0 x1 y1}, and the terminals outer and
# inner (the boxes of the ring's outer and inner edges), metal (the Metal1 of
# the bottom, top, left and right sides) and label (the place of the VSS label,
# or empty).
proc guard_ring::plan {params} {
    set caller guard_ring::draw
    set p [guard_ring::checked $params]
    dict with p {}
    set half [expr {$rules::cont / 2}]

    # Edges of the ring
    set inner [list [expr {-$clearance}] [expr {-$clearance}] \
        [expr {$inner_width + $clearance}] [expr {$inner_height + $clearance}]]
    lassign $inner in_left in_bottom in_right in_top
    set outer [list [expr {$in_left - $ring_width}] [expr {$in_bottom - $ring_width}] \
        [expr {$in_right + $ring_width}] [expr {$in_top + $ring_width}]]
    lassign $outer out_left out_bottom out_right out_top

    # Sides, with the bottom and top sides spanning the corners
    set sides [list \
        [list $out_left $out_bottom $out_right $in_bottom] \
        [list $out_left $in_top $out_right $out_top] \
        [list $out_left $in_bottom $in_left $in_top] \
        [list $in_right $in_bottom $out_right $in_top]]
    set shapes {}
    foreach side $sides {
        lappend shapes [list psd {*}$side] [list metal1 {*}$side]
    }

    # Contact lines along the middle of each side, sharing a contact in each corner
    set offset [fet::floor5 [expr {$ring_width / 2.0}]]
    set x_left [expr {$out_left + $offset}]
    set x_right [expr {$in_right + $offset}]
    set y_bottom [expr {$out_bottom + $offset}]
    set y_top [expr {$in_top + $offset}]
    set across [guard_ring::line $x_left $x_right $contact_pitch]
    set up [guard_ring::line $y_bottom $y_top $contact_pitch]
    set centres {}
    foreach x $across {
        lappend centres [list $x $y_bottom] [list $x $y_top]
    }
    foreach y [lrange $up 1 end-1] {
        lappend centres [list $x_left $y] [list $x_right $y]
    }
    foreach centre $centres {
        lassign $centre x y
        lappend shapes [list psc [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]]
    }

    # Refuse tie diffusion too far from every contact
    # Each side with its corners is a rectangle that holds its line of
    # contacts, so the farthest points lie across the ring from a contact or
    # midway between neighbours.
    set reach [expr {$ring_width - $offset - $half}]
    foreach line [list $across $up] {
        for {set i 1} {$i < [llength $line]} {incr i} {
            set gap [expr {[lindex $line $i] - [lindex $line [expr {$i - 1}]]}]
            set reach [expr {max($reach, ($gap - $rules::cont) / 2)}]
        }
    }
    if {$reach > $rules::tie_reach} {
        error "$caller: a ring $ring_width nm wide with contact_pitch $contact_pitch nm\
            leaves tie diffusion $reach nm from a contact, over the $rules::tie_reach nm of LU.d1"
    }

    # Label in the middle of the bottom side, between the contacts and the inner edge
    # Magic moves a label that lands on a contact to the contact layer.
    set place {}
    if {$label} {
        set y [expr {$y_bottom + $half + [fet::floor5 [expr {($in_bottom - $y_bottom - $half) / 2.0}]]}]
        set place [list [fet::floor5 [expr {$inner_width / 2.0}]] $y]
    }
    set terminals [dict create outer $outer inner $inner metal $sides label $place]
    return [list $shapes $terminals]
}

# Draw the ring in the current edit cell and return its terminals in the caller's frame
proc guard_ring::draw {params} {
    lassign [guard_ring::plan $params] shapes terminals
    foreach shape $shapes {
        draw::rect {*}$shape
    }
    set place [dict get $terminals label]
    if {$place ne ""} {
        draw::label VSS metal1 {*}$place 1
    }
    return [dict remove $terminals label]
}

# A labelled ring alone, for the tests
proc guard_ring_sample {{params {}}} {
    guard_ring::draw [list label 1 {*}$params]
}
