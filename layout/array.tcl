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

# Draw a block of bitcells in the column frame, as the tiles place them
# From the bottom up: a row of edge dummies, the bitcell rows in mirrored
# pairs that share their SL edge, a tap row after every tap_every rows, and
# a row of edge dummies. Returns the block's height.
proc array::block {variant rows columns {params {}} {tap_every 8}} {
    if {$rows % 2 || $rows < 2 || $columns < 1} {
        error "array::block: $rows rows by $columns columns is no block of row pairs"
    }
    if {$tap_every % 2 || $tap_every < 2} {
        error "array::block: a tap row every $tap_every rows splits a row pair"
    }
    set g [bitcell::geometry $params]
    set height [dict get $g height]
    set width [dict get $g width]
    set quiet {WBL {} WBLB {} RBL {} VDD {} VSS {}}

    # Edge dummies below, turned to face the array
    for {set c 0} {$c < $columns} {incr c} {
        draw::within [array::column_frame $c $width] {
            draw::within [draw::flip_y [expr {2 * $height}]] {
                edge_dummy::draw $params $quiet
            }
        }
    }
    set y [expr {2 * $height}]

    # Bitcell rows, the lower row of each pair upside down
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set names [array::cell_names $variant $r $c]
            draw::within [draw::move 0 $y] {
                draw::within [array::column_frame $c $width] {
                    if {$r % 2} {
                        bitcell::draw $variant $params $names
                    } else {
                        draw::within [draw::flip_y $height] {
                            bitcell::draw $variant $params $names
                        }
                    }
                }
            }
        }
        incr y $height

        # Tap row between row pairs
        if {($r + 1) % $tap_every == 0 && $r + 1 < $rows} {
            draw::within [draw::move 0 $y] {
                tap_row::across $columns $params
            }
            incr y $height
        }
    }

    # Edge dummies above
    for {set c 0} {$c < $columns} {incr c} {
        draw::within [draw::move 0 $y] {
            draw::within [array::column_frame $c $width] {
                edge_dummy::draw $params $quiet
            }
        }
    }
    return [expr {$y + 2 * $height}]
}
