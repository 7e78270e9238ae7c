# Magic drawing helpers

namespace eval draw {}

# Convert integer nanometres to Magic's micron units
proc draw::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# Paint one rectangle given in nanometres
proc draw::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "draw::rect: empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    draw::setbox $x0 $y0 $x1 $y1
    paint $layer
}

# Set the box quietly in internal units of 5 nm
proc draw::setbox {x0 y0 x1 y1} {
    foreach v [list $x0 $y0 $x1 $y1] {
        if {$v % 5} {
            error "draw::setbox: $v nm is off the 5 nm grid"
        }
    }
    magic::box values [expr {$x0 / 5}]i [expr {$y0 / 5}]i [expr {$x1 / 5}]i [expr {$y1 / 5}]i
}

# Paint a rectangle centred on a point
proc draw::centred {layer x y width height} {
    set hw [expr {$width / 2}]
    set hh [expr {$height / 2}]
    draw::rect $layer [expr {$x - $hw}] [expr {$y - $hh}] \
        [expr {$x + $hw}] [expr {$y + $hh}]
}

# Place a contact cut of the given type with its Metal1 pad
# The pad has the endcap on the horizontal sides (h) or the vertical sides (v)
proc draw::contact {type x y {endcap h}} {
    set cut $rules::cont
    draw::centred $type $x $y $cut $cut
    set cap [expr {$cut + 2 * $rules::m1_cont_endcap}]
    if {$endcap eq "h"} {
        draw::centred metal1 $x $y $cap $cut
    } else {
        draw::centred metal1 $x $y $cut $cap
    }
}

# Place a via with its landing pads below and above
# Magic draws a via as the cut plus the minimum enclosure of the upper metal
# The endcap is h or v for both pads, or a pair for the lower and upper pad
proc draw::via {type x y {endcap h}} {
    if {[llength $endcap] == 1} {
        set endcap [list $endcap $endcap]
    }
    array set below {via1 metal1 via2 metal2 via3 metal3}
    array set above {via1 metal2 via2 metal3 via3 metal4}
    set size $rules::via_drawn
    set long [expr {$size + 2 * $rules::via_endcap}]
    draw::centred $type $x $y $size $size
    foreach layer [list $below($type) $above($type)] \
            grow [list [expr {$type eq "via1" ? 10 : 0}] 0] direction $endcap {
        set short [expr {$size + $grow}]
        if {$direction eq "h"} {
            draw::centred $layer $x $y $long $short
        } else {
            draw::centred $layer $x $y $short $long
        }
    }
}

# Label a port or a probed net on a layer at a point
proc draw::label {name layer x y {port 0}} {
    draw::setbox $x $y $x $y
    magic::label $name c $layer
    if {$port} {
        port make
        port use [expr {$name in {VDD} ? "power" : ($name in {VSS} ? "ground" : "signal")}]
    }
}
