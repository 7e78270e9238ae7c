# Edge dummy at both ends of every column

namespace eval edge_dummy {}

# Draw the dummy in the column frame, two bitcell pitches long
# The bitcell's devices, with both word lines at VSS so that the access devices
# and MN6 are off, face the array with their bitline edge at y = 0, and the
# column's ties lie behind them. Returns the heights of the Metal3 lines
# that join the columns (vss and vdd).
proc edge_dummy::draw {{params {}} {names {}}} {
    set g [bitcell::geometry $params]
    set height [dict get $g height]
    set width [dict get $g width]
    draw::within [draw::flip_y $height] {
        bitcell::draw dummy $params $names
    }
    draw::within [draw::move 0 $height] {
        set lines [tap_row::piece $params 0]
    }

    # Carry the device set's VSS strap across the column to join the columns
    draw::rect metal3 -145 [expr {$height - 100}] [expr {$width + 145}] [expr {$height + 100}]
    return [dict create vss $height vdd [expr {$height + [dict get $lines vdd]}]]
}

# The edge dummy as a row cell, two sites long, and the tap cell of the bitcell rows
proc edge_dummy {{params {}}} {
    draw::within [draw::transpose] {
        edge_dummy::draw $params
    }
    bitcell::outline $params 2
}
