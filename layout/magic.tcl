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

# Placement frames
# A frame is {a b c d e f}, taking (x, y) to (a x + b y + e, c x + d y + f).
# Procedures draw in their own frame, and a caller pushes the frame that
# turns, mirrors or moves the drawing into the edit cell.
namespace eval draw {
    variable frames {{1 0 0 1 0 0}}
}

# Frame that swaps x and y, which turns a column-frame drawing into the row frame
proc draw::transpose {} {
    return {0 1 1 0 0 0}
}

# Frame that flips a band from y = 0 to y = span upside down within itself
proc draw::flip_y {span} {
    return [list 1 0 0 -1 0 $span]
}

# Frame that moves by dx and dy
proc draw::move {dx dy} {
    return [list 1 0 0 1 $dx $dy]
}

# Apply a frame to a point
proc draw::apply {frame x y} {
    lassign $frame a b c d e f
    return [list [expr {$a * $x + $b * $y + $e}] [expr {$c * $x + $d * $y + $f}]]
}

# Frame that applies inner first and then outer
proc draw::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner a2 b2 c2 d2 e2 f2
    return [list \
        [expr {$a * $a2 + $b * $c2}] [expr {$a * $b2 + $b * $d2}] \
        [expr {$c * $a2 + $d * $c2}] [expr {$c * $b2 + $d * $d2}] \
        [expr {$a * $e2 + $b * $f2 + $e}] [expr {$c * $e2 + $d * $f2 + $f}]]
}

# Run a script with a frame applied inside the current one
proc draw::within {frame script} {
    variable frames
    lappend frames [draw::compose [lindex $frames end] $frame]
    catch {uplevel 1 $script} result options
    set frames [lrange $frames 0 end-1]
    return -options $options $result
}

# Set the box quietly in internal units of 5 nm, through the current frame
proc draw::setbox {x0 y0 x1 y1} {
    variable frames
    foreach v [list $x0 $y0 $x1 $y1] {
        if {$v % 5} {
            error "draw::setbox: $v nm is off the 5 nm grid"
        }
    }
    set frame [lindex $frames end]
    lassign [draw::apply $frame $x0 $y0] ax0 ay0
    lassign [draw::apply $frame $x1 $y1] ax1 ay1
    set left [expr {min($ax0, $ax1) / 5}]
    set bottom [expr {min($ay0, $ay1) / 5}]
    set right [expr {max($ax0, $ax1) / 5}]
    set top [expr {max($ay0, $ay1) / 5}]
    magic::box values ${left}i ${bottom}i ${right}i ${top}i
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

# Names of the labels that a caller gives the cells it draws
# Each entry is a dict from a cell's label to the caller's text, where an
# empty text leaves the label out, and a list of the caller's texts that are
# inner nets, labelled but not made ports.
namespace eval draw {
    variable naming {{{} {}}}
}

# Run a script with its labels renamed
proc draw::naming {names inner script} {
    variable naming
    lappend naming [list $names $inner]
    catch {uplevel 1 $script} result options
    set naming [lrange $naming 0 end-1]
    return -options $options $result
}

# Label a port or a probed net on a layer at a point
proc draw::label {name layer x y {port 0}} {
    variable naming
    lassign [lindex $naming end] names inner
    if {[dict exists $names $name]} {
        set name [dict get $names $name]
    }
    if {$name eq ""} {
        return
    }
    if {$name in $inner} {
        set port 0
    }
    draw::setbox $x $y $x $y
    magic::label $name c $layer
    if {$port} {
        port make
        port use [expr {$name in {VDD} ? "power" : ($name in {VSS} ? "ground" : "signal")}]
    }
}

# Run a drawing in a scratch cell and keep only what it returns
# A caller that must know a cell's size before it places the cell asks the
# cell's own procedure this way, so that no size is copied out of it.
proc draw::trial {script} {
    set edit [cellname list self]
    load draw_trial -silent
    catch {uplevel 1 $script} result options
    load $edit -silent
    cellname delete draw_trial
    return -options $options $result
}

# Mark the edit cell as a row cell on a site, with its outline fixed to the pitch
# Magic's LEF writer then takes the outline from FIXED_BBOX and not from the
# drawn box, which the shared shapes on the edges overhang
proc draw::row_cell {site width height} {
    foreach v [list $width $height] {
        if {$v % 5} {
            error "draw::row_cell: $v nm is off the 5 nm grid"
        }
    }
    # Magic reads a bare number here in its display units, so give microns
    property FIXED_BBOX "0 0 [draw::um $width]um [draw::um $height]um"
    property LEFclass "CORE"
    property LEFsite $site
    property LEFsymmetry "X Y"
}
