# Bitcell arrays

namespace eval array {}

# Frame of column c, every odd column mirrored about its left edge
proc array::column_frame {column width} {
    if {$column % 2} {
        return [list -1 0 0 1 [expr {($column + 1) * $width}] 0]
    }
    return [list 1 0 0 1 [expr {$column * $width}] 0]
}

# Labels of the bitcell in row r and column c of a block
# Each port is labelled once, on the first cell that carries it
proc array::cell_names {variant row column} {
    set names {VDD {} VSS {} Q {} QB {} RN {} SL {}}
    foreach net {WBL WBLB RBL} {
        dict set names $net [expr {$row == 0 ? "${net}_$column" : ""}]
    }
    foreach net {WWL RWL} {
        dict set names $net [expr {$column == 0 ? "${net}_$row" : ""}]
    }
    if {$variant eq "sl" && $column == 0 && $row % 2 == 0} {
        dict set names SL SL_[expr {$row / 2}]
    }
    if {$row == 0 && $column == 0} {
        dict set names VDD VDD
        dict set names VSS VSS
    }
    return $names
}

# Rows of a block from the bottom up, in the column frame
# Row 0 starts above the lower row of edge dummies, two pitches up. Returns
# rows (the lower edge of each row and whether it is drawn upside down, as
# the lower row of each pair is), taps (the lower edge of each tap row) and
# top (the lower edge of the upper row of edge dummies).
proc array::rows {rows height tap_every} {
    if {$rows % 2 || $rows < 2} {
        error "array::rows: $rows rows is no whole number of row pairs"
    }
    if {$tap_every % 2 || $tap_every < 2} {
        error "array::rows: a tap row every $tap_every rows splits a row pair"
    }
    set y [expr {2 * $height}]
    set placed {}
    set taps {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend placed [list $y [expr {$r % 2 == 0}]]
        incr y $height
        if {($r + 1) % $tap_every == 0 && $r + 1 < $rows} {
            lappend taps $y
            incr y $height
        }
    }
    return [dict create rows $placed taps $taps top $y]
}

# Frame of a row from its place in array::rows
proc array::row_frame {place height} {
    lassign $place y flipped
    if {$flipped} {
        return [list 1 0 0 -1 0 [expr {$y + $height}]]
    }
    return [draw::move 0 $y]
}

# Draw a block of bitcells in the column frame, as the tiles place them
# From the bottom up: a row of edge dummies, the bitcell rows in mirrored
# pairs that share their SL edge, a tap row after every tap_every rows, and
# a row of edge dummies. Returns the block's height.
proc array::block {variant rows columns {params {}} {tap_every 8}} {
    if {$columns < 1} {
        error "array::block: $rows rows by $columns columns is no block of row pairs"
    }
    set g [bitcell::geometry $params]
    set height [dict get $g height]
    set width [dict get $g width]
    if {[catch {array::rows $rows $height $tap_every} plan]} {
        if {[string match "*splits a row pair*" $plan]} {
            error "array::block: $plan"
        }
        error "array::block: $rows rows by $columns columns is no block of row pairs"
    }
    set quiet {WBL {} WBLB {} RBL {} VDD {} VSS {}}

    for {set c 0} {$c < $columns} {incr c} {
        draw::within [array::column_frame $c $width] {
            # Edge dummies below, turned to face the array
            draw::within [draw::flip_y [expr {2 * $height}]] {
                edge_dummy::draw $params $quiet
            }

            # Bitcell rows, the lower row of each pair upside down
            set r 0
            foreach place [dict get $plan rows] {
                draw::within [array::row_frame $place $height] {
                    bitcell::draw $variant $params [array::cell_names $variant $r $c]
                }
                incr r
            }

            # Edge dummies above
            draw::within [draw::move 0 [dict get $plan top]] {
                edge_dummy::draw $params $quiet
            }
        }
    }

    # Tap rows between row pairs
    foreach y [dict get $plan taps] {
        draw::within [draw::move 0 $y] {
            tap_row::across $columns $params
        }
    }
    return [expr {[dict get $plan top] + 2 * $height}]
}
