# Tap row of the bitcell array

namespace eval tap_row {}

# Place a line of contacts of one type across a tie from x0 to x1 at height y
# Returns the outer ends of their Metal1 pads
proc tap_row::contacts {type x0 x1 y} {
    set pitch [expr {$rules::cont + 240}]
    set inset [expr {$rules::cont / 2 + $rules::act_enc_cont}]
    set count [expr {($x1 - $x0 - 2 * $inset) / $pitch + 1}]
    if {$count < 1} {
        error "tap_row::contacts: a $type tie from $x0 to $x1 holds no contact"
    }
    set first [expr {($x0 + $x1 - ($count - 1) * $pitch) / 2 / 5 * 5}]
    for {set i 0} {$i < $count} {incr i} {
        draw::contact $type [expr {$first + $i * $pitch}] $y
    }
    set reach [expr {$rules::cont / 2 + $rules::m1_cont_endcap}]
    return [list [expr {$first - $reach}] [expr {$first + ($count - 1) * $pitch + $reach}]]
}

# Draw the unit piece, one column wide and one bitcell pitch long, in the column frame
# It ties the column's NWell to VDD and the substrate to VSS, carries the
# bitlines and rails through on Metal2, and joins the rails of every column
# on Metal3. In a tap row it meets a bitline edge on each side. In the edge
# dummy it has no VSS line of its own and takes VSS from the device set's
# Metal3 strap on its lower edge, and its upper edge is clean against the SL
# edge of a bitcell. Returns the heights of the Metal3 lines (vss and vdd)
# and the lower and upper edges of the substrate ties (tie).
proc tap_row::piece {{params {}} {vss_line 1}} {
    set g [bitcell::geometry $params]
    dict with g {}
    set half [expr {$rules::cont / 2}]
    set y_tie [expr {$height / 2}]
    set tie_half 200
    set y_vss [expr {$y_tie - 255}]
    set y_vdd [expr {$y_tie + 180}]

    # NWell along the column, with its tie under the VDD rail
    draw::rect nwell $nw_left 0 $nw_right $height
    set n_left [expr {$nw_left + $rules::nw_enc_ntap}]
    set n_right [expr {$nw_right - $rules::nw_enc_ntap}]
    draw::rect nsd $n_left [expr {$y_tie - $tie_half}] $n_right [expr {$y_tie + $tie_half}]
    lassign [tap_row::contacts nsc $n_left $n_right $y_tie] m_left m_right
    draw::rect metal1 $m_left [expr {$y_tie - $half}] $m_right [expr {$y_tie + $half}]
    draw::via via1 $x_vdd $y_tie v

    # Substrate ties on both sides of the NWell, reaching the column edges
    # where they merge with the mirrored column's
    set p_left_end [expr {$nw_left - $rules::nw_to_ptap}]
    draw::rect psd 0 [expr {$y_tie - $tie_half}] $p_left_end [expr {$y_tie + $tie_half}]
    lassign [tap_row::contacts psc 0 $p_left_end $y_tie] m_left m_right
    draw::rect metal1 -105 [expr {$y_tie - $half}] $m_right [expr {$y_tie + $half}]
    draw::via via1 0 $y_tie v
    set p_right_start [expr {$nw_right + $rules::nw_to_ptap}]
    draw::rect psd $p_right_start [expr {$y_tie - $tie_half}] $x_right [expr {$y_tie + $tie_half}]
    # Keep the contacts clear of the mirrored column's
    set edge_gap 120
    lassign [tap_row::contacts psc $p_right_start [expr {$x_right - $edge_gap}] $y_tie] m_left m_right
    draw::rect metal1 $m_left [expr {$y_tie - $half}] $m_right [expr {$y_tie + $half}]
    draw::via via1 $x_vss $y_tie v
    # The stub reaches the lower edge for the minimum Metal2 area (M2.d)
    draw::rect metal2 [expr {$x_vss - 100}] 0 [expr {$x_vss + 100}] [expr {$y_tie + 145}]

    # Bitlines and rails carried through on Metal2
    foreach x [list 0 $x_wbl $x_vdd $c_mid $d_mid] {
        draw::rect metal2 [expr {$x - $rail_half}] 0 [expr {$x + $rail_half}] $height
    }

    # Metal3 lines that join the rails of every column
    if {$vss_line} {
        draw::via via2 0 $y_vss {v h}
        draw::via via2 $x_vss $y_vss {v h}
        draw::rect metal3 -145 [expr {$y_vss - 100}] [expr {$x_right + 145}] [expr {$y_vss + 100}]
    }
    draw::via via2 $x_vdd $y_vdd {v h}
    draw::rect metal3 -145 [expr {$y_vdd - 100}] [expr {$x_right + 145}] [expr {$y_vdd + 100}]
    return [dict create vss $y_vss vdd $y_vdd \
        tie [list [expr {$y_tie - $tie_half}] [expr {$y_tie + $tie_half}]]]
}

# Draw a tap row across a number of columns in the column frame
proc tap_row::across {columns {params {}}} {
    set width [dict get [bitcell::geometry $params] width]
    for {set c 0} {$c < $columns} {incr c} {
        draw::within [array::column_frame $c $width] {
            tap_row::piece $params
        }
    }
}
