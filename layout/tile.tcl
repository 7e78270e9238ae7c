# Tiles of the compute array

namespace eval tile {}

# Placement of a tile in nanometres
# Eight replica columns, four storing ones and four zeros, share the replica
# RBL, and each loads it with a pfet capacitor of replica_load_w by
# replica_load_l on VDD. The gap left of the RWL drivers holds the RWL_IN
# drops, the spacer right of the replica the right SL drivers' SL_SEL drops
# (drop left of each driver), and the right trunks stand trunk_vss and
# trunk_vdd right of the replica, below the rows.
proc tile::defaults {} {
    return {replica_columns 8 tap_every 8 gap 1000 spacer 1400 drop 700
        port_margin 400 trunk_vss 500 trunk_vdd 1100 done_depth 1000
        clearance 1000 ring_width 600 contact_pitch 400
        replica_load_w 3490 replica_load_l 3440
        reference_rows 16 reference_columns 16}
}

# Sizes of a replica column's load capacitor for rbl_load::draw
proc tile::replica_load {t} {
    return [list type p w [dict get $t replica_load_w] l [dict get $t replica_load_l]]
}

# Dummy rows and load columns of a tile that is smaller than the reference
# A tile with fewer rows carries dummy rows, the bitcell's devices with both
# word lines at VSS, up to the reference's rows, so that every RBL and the
# replica RBL carry the load of the reference tile's. A tile with the
# reference's rows but fewer data columns stands in for the reference tile
# in a bench, so it carries load columns up to the reference's columns,
# replica cells storing zeros on every RWL and SL with their RBL at VDD,
# so that every RWL and SL carries the reference tile's load.
proc tile::loads {rows columns {params {}}} {
    set p [dict merge [tile::defaults] $params]
    set dummy_rows [expr {max(0, [dict get $p reference_rows] - $rows)}]
    set load_columns 0
    if {$dummy_rows == 0} {
        set load_columns [expr {max(0, [dict get $p reference_columns] - $columns)}]
    }
    return [dict create dummy_rows $dummy_rows load_columns $load_columns]
}

# Sizes and offsets of a tile, worked out before anything is drawn
# x runs along the rows with column 0's left edge at 0, and y along the
# columns with the lower edge of the column periphery at 0. The sizes of the
# periphery cells come from their own procedures, drawn in a scratch cell.
proc tile::placement {variant rows columns {params {}}} {
    if {$variant ni {sl plain}} {
        error "tile::placement: unknown variant $variant"
    }
    if {![string is integer -strict $columns] || $columns < 1} {
        error "tile::placement: $columns is no number of data columns"
    }
    set p [fet::merge [tile::defaults] $params tile::placement]
    set g [bitcell::geometry {}]
    set width [dict get $g width]
    set height [dict get $g height]
    set loads [tile::loads $rows $columns $p]
    set plan [array::rows [expr {$rows + [dict get $loads dummy_rows]}] $height [dict get $p tap_every]]
    set first_replica [expr {$columns + [dict get $loads load_columns]}]
    set total [expr {$first_replica + [dict get $p replica_columns]}]

    # Periphery heights, from the bottom up
    set sense [dict get [draw::trial {sense_pair::draw sense}] height]
    set detector [dict get [draw::trial {sense_pair::draw detector}] height]
    set load [dict get [draw::trial {rbl_load::draw}] height]
    set replica_load [dict get [draw::trial [list rbl_load::draw [tile::replica_load $p]]] height]
    set precharge [dict get [draw::trial {precharge::draw}] height]
    set y_array [expr {$sense + $load + $precharge}]

    # Refuse a replica load that does not fit in the data load's slot
    if {$replica_load > $load} {
        error "tile::placement: the replica's load is $replica_load nm tall, over the $load nm of the data load"
    }

    # Drivers on the left, and the SL drivers' second end on the right
    set rwl [rwl_driver::geometry {}]
    set x_rwl [expr {-[dict get $rwl width]}]
    set x_right [expr {$total * $width}]
    set sl_width 0
    if {$variant eq "sl"} {
        set sl_width [dict get [draw::trial {sl_driver::draw}] width]
    }
    set x_sl [expr {$x_rwl - [dict get $p gap] - $sl_width}]
    set x_sl_right [expr {$x_right + [dict get $p spacer]}]

    return [dict merge $p $loads [dict create variant $variant rows $rows columns $columns \
        first_replica $first_replica total $total width $width height $height plan $plan \
        sense $sense detector $detector load $load load_replica $replica_load \
        precharge $precharge y_array $y_array rwl $rwl x_rwl $x_rwl \
        x_right $x_right sl_width $sl_width x_sl $x_sl x_sl_right $x_sl_right]]
}

# Map a rectangle through a frame
proc tile::mapped {frame rect} {
    return [fet::place $frame $rect]
}

# Labels of the bitcell in row r and data column c
# The probed inner nets carry their flattened schematic names.
proc tile::cell_names {r c} {
    set cell "xb${r}_$c"
    return [list WBL {} WBLB {} WWL {} RBL {} RWL {} SL {} VDD {} VSS {} \
        Q ${cell}_q QB ${cell}_qb RN ${cell}_rn]
}

# Labels of the replica cell in row r of tile column j
# Only the read node is the cell's own net, because Q and QB are strapped to
# the rails. It carries its flattened schematic name, xr for the replica
# columns and xl for the load columns, counted from the first of their kind.
proc tile::replica_names {t r j} {
    dict with t {}
    if {$j < $columns} {
        error "tile::replica_names: column $j is a data column"
    }
    set cell [expr {$j < $first_replica ? "xl${r}_[expr {$j - $columns}]" \
        : "xr${r}_[expr {$j - $first_replica}]"}]
    return [list RBL {} RWL {} SL {} VDD {} VSS {} Q {} QB {} RN ${cell}_rn]
}

# Inner nets that the tile labels without making them ports
proc tile::inner_nets {t} {
    dict with t {}
    set nets {RBL_REP DONE_N}
    for {set c 0} {$c < $columns} {incr c} {
        lappend nets RBL_$c
    }
    for {set r 0} {$r < $rows} {incr r} {
        lappend nets RWL_$r
        if {$r % 2 == 0 && $variant eq "sl"} {
            lappend nets SL_[expr {$r / 2}]
        }
    }
    return $nets
}

# Draw one column of the array with its periphery
# Returns the Metal1 rails of the periphery in the tile's frame: vdd and vss
# (of the sense pair and the load, for the rails' ends) and for the replica
# column with the detector also detector_vdd, detector_vss and done_n, and
# pre_n, the PRE_N line of a column with a precharge. The
# key lines gives the heights of the Metal3 supply lines (vss and vdd) that
# the edge dummy rows and the tap rows carry across the columns.
proc tile::column {t j} {
    dict with t {}
    set frame [array::column_frame $j $width]
    set g [bitcell::geometry {}]
    set x_rbl [dict get $g d_mid]
    set half [dict get $g rail_half]
    set data [expr {$j < $columns}]
    set load_column [expr {!$data && $j < $first_replica}]
    set replica [expr {$variant eq "sl" ? "replica_sl" : "replica_plain"}]
    if {$load_column || ($j - $first_replica) % 2} {
        append replica _zero
    }
    set rails {vdd {} vss {}}

    # Sense pair or detector at the bottom
    if {$data} {
        set names [list RBL {} OR OR_$j NOR NOR_$j AND AND_$j NAND NAND_$j VDD {} VSS {} \
            HIGH_Y xs${j}_high_y LOW_Y xs${j}_low_y]
        draw::within $frame {
            set sense_rails [draw::naming $names [tile::inner_nets $t] {sense_pair::draw sense}]
        }
        foreach net {vdd vss} {
            foreach rail [dict get $sense_rails $net] {
                dict lappend rails $net [tile::mapped $frame $rail]
            }
        }
    } elseif {$j == $total - 1} {
        set names {RBL RBL_REP DONE DONE DONE_N DONE_N VDD {} VSS {} DET_Y xdet_det_y}
        draw::within $frame {
            set found [draw::naming $names [tile::inner_nets $t] {sense_pair::draw detector}]

            # Carry the replica RBL down to the detector
            draw::rect metal2 [expr {$x_rbl - $half}] $detector [expr {$x_rbl + $half}] $sense
        }
        dict set rails detector_vdd [tile::mapped $frame [lindex [dict get $found vdd] 0]]
        dict set rails detector_vss [tile::mapped $frame [lindex [dict get $found vss] 0]]
        dict set rails done_n [tile::mapped $frame [dict get $found outputs DONE_N]]
    }

    # A load column has no periphery
    if {$load_column} {
        return [tile::column_array $t $j $frame $data $load_column $replica $rails]
    }

    # Load capacitor, the replica's pfet with its RBL, VDD and NWell carried on to the precharge
    draw::within [draw::compose $frame [draw::move 0 $sense]] {
        if {$data} {
            set found [draw::naming {RBL {} VSS {}} {} {rbl_load::draw}]
        } else {
            set found [draw::naming {RBL {} VDD {} VSS {}} {} [list rbl_load::draw [tile::replica_load $t]]]
            if {$load_replica < $load} {
                set x_vdd [dict get $g x_vdd]
                lassign [dict get $found nwell] well_left - well_right
                draw::rect nwell $well_left $load_replica $well_right $load
                foreach x [list $x_rbl $x_vdd] {
                    draw::rect metal2 [expr {$x - $half}] $load_replica [expr {$x + $half}] $load
                }
            }
        }
    }
    dict lappend rails vss [tile::mapped [draw::compose $frame [draw::move 0 $sense]] \
        [dict get $found strap]]

    # Precharge, with PRE_N labelled on column 0
    set names [list RBL {} VDD {} PRE_N [expr {$j == 0 ? "PRE_N" : ""}]]
    set precharge_frame [draw::compose $frame [draw::move 0 [expr {$sense + $load}]]]
    draw::within $precharge_frame {
        set found [draw::naming $names {} {precharge::draw}]
    }
    dict set rails pre_n [tile::mapped $precharge_frame [dict get $found pre_n]]
    return [tile::column_array $t $j $frame $data $load_column $replica $rails]
}

# Draw the edge dummies and the rows of one column
# Returns the rails with the Metal3 supply lines added (see tile::column).
proc tile::column_array {t j frame data load_column replica rails} {
    dict with t {}
    set g [bitcell::geometry {}]
    set quiet {WBL {} WBLB {} RBL {} VDD {} VSS {}}
    set lines {vss {} vdd {} ties {}}
    set array_frame [draw::compose $frame [draw::move 0 $y_array]]
    draw::within $array_frame {
        draw::within [draw::flip_y [expr {2 * $height}]] {
            set found [edge_dummy::draw {} $quiet]
            if {!$data} {
                tile::tie_write_bitlines $height
            }
        }
        foreach net {vss vdd} {
            dict lappend lines $net [expr {$y_array + 2 * $height - [dict get $found $net]}]
        }

        # Hold a load column's RBL at VDD on the lower VDD line
        if {$load_column} {
            draw::via via2 [dict get $g d_mid] [expr {2 * $height - [dict get $found vdd]}] {v h}
        }

        # Data rows, then the dummy rows
        # The write bitlines of a dummy row's cells in a replica or load
        # column are tied to the cells' VSS strap, because those columns
        # have no write bitlines of their own.
        set r 0
        foreach place [dict get $plan rows] {
            draw::within [array::row_frame $place $height] {
                if {$r >= $rows} {
                    bitcell::draw dummy {} $quiet
                    if {!$data} {
                        tile::tie_write_bitlines 0
                    }
                } elseif {$data} {
                    bitcell::draw $variant {} [tile::cell_names $r $j]
                } else {
                    bitcell::draw $replica {} [tile::replica_names $t $r $j]
                }
            }
            incr r
        }
        foreach y [dict get $plan taps] {
            draw::within [draw::move 0 $y] {
                set found [tap_row::piece]
            }
            foreach net {vss vdd} {
                dict lappend lines $net [expr {$y_array + $y + [dict get $found $net]}]
            }
            dict lappend lines ties [lmap v [dict get $found tie] {expr {$y_array + $y + $v}}]
        }
        set top [dict get $plan top]
        draw::within [draw::move 0 $top] {
            if {$data} {
                set found [edge_dummy::draw {} [list WBL WBL_$j WBLB WBLB_$j RBL RBL_$j VDD {} VSS {}]]
            } else {
                set found [edge_dummy::draw {} $quiet]
                tile::tie_write_bitlines $height
            }
        }
        foreach net {vss vdd} {
            dict lappend lines $net [expr {$y_array + $top + [dict get $found $net]}]
        }
    }
    dict set rails lines $lines
    return $rails
}

# Tie the write bitlines of a dummy's devices to the VSS strap at height y
# A replica or load column has no write bitlines, so the dummy's would float.
proc tile::tie_write_bitlines {y} {
    set g [bitcell::geometry {}]
    foreach x [list [dict get $g x_wbl] [dict get $g c_mid]] {
        draw::via via2 $x $y {v h}
    }
}

# Draw the RWL drivers and their inputs
# Each row's WWL and RWL_IN leave on Metal3 to the left end. RWL_IN drops to
# the driver's IN through a via stack in the gap left of the driver. The
# driver column's rails are bridged over the tap rows and carried down to
# the periphery, where they meet the periphery's rails and DONE_N.
proc tile::rwl_drivers {t x_left ties} {
    dict with t {}
    set g [bitcell::geometry {}]
    set y_wwl [dict get $g y_wwl]
    set y_rwl [dict get $rwl y_rwl]
    set y_in [dict get $rwl y_in]
    set x_via [expr {-$gap / 2}]
    set r 0
    foreach place [lrange [dict get $plan rows] 0 [expr {$rows - 1}]] {
        set frame [draw::compose [draw::move $x_rwl $y_array] [array::row_frame $place $height]]
        draw::within $frame {
            draw::naming [list IN {} DONE_N {} RWL RWL_$r VDD {} VSS {}] [tile::inner_nets $t] {
                rwl_driver::draw
            }

            # RWL_IN down to IN
            draw::rect metal1 [expr {$x_via - 145}] [expr {$y_in - 80}] 10 [expr {$y_in + 80}]
            draw::via via1 $x_via $y_in
            draw::rect metal2 [expr {$x_via - 160}] [expr {$y_in - 145}] \
                [expr {$x_via + 160}] [expr {$y_rwl + 145}]
            draw::via via2 $x_via $y_rwl
            draw::rect metal3 [expr {$x_left - $x_rwl}] [expr {$y_rwl - 100}] \
                [expr {$x_via + 145}] [expr {$y_rwl + 100}]
            draw::label RWL_IN_$r metal3 [expr {$x_left - $x_rwl + 200}] $y_rwl 1

            # WWL through the drivers to the left end
            draw::rect metal3 [expr {$x_left - $x_rwl}] [expr {$y_wwl - 100}] [expr {-$x_rwl}] \
                [expr {$y_wwl + 100}]
            draw::label WWL_$r metal3 [expr {$x_left - $x_rwl + 200}] $y_wwl 1
        }
        incr r
    }

    # Bridge the NWell and the rails over the tap rows
    # The substrate ties of the drivers are joined over the tap row and to the
    # tap row's own tie, because they would otherwise stand closer than the
    # pSD space, and Magic's output would merge them into a pSD shape near
    # the gates of the first column.
    foreach name {nw_left nw_right x_done x_ntie x_ptie ptie_left ptie_right act_top} {
        set $name [dict get $rwl $name]
    }
    set overhang [expr {$act_top - $height}]
    foreach y [dict get $plan taps] tie $ties {
        set y0 [expr {$y_array + $y}]
        draw::rect nwell [expr {$x_rwl + $nw_left}] [expr {$y0 - 500}] \
            [expr {$x_rwl + $nw_right}] [expr {$y0 + $height + 500}]
        draw::rect psd [expr {$x_rwl + $ptie_left}] [expr {$y0 - $overhang}] \
            [expr {$x_rwl + $ptie_right}] [expr {$y0 + $height + $overhang}]
        draw::rect psd [expr {$x_rwl + $ptie_left}] [lindex $tie 0] 0 [lindex $tie 1]
        foreach x [list $x_done $x_ntie $x_ptie] {
            draw::rect metal2 [expr {$x_rwl + $x - 100}] $y0 [expr {$x_rwl + $x + 100}] [expr {$y0 + $height}]
        }
    }

    # Carry the rails down to the periphery, and up past any dummy rows into the upper edge dummy row
    set bottom [expr {$y_array + [lindex [dict get $plan rows] 0 0]}]
    set last [expr {$y_array + [lindex [dict get $plan rows] [expr {$rows - 1}] 0] + $height}]
    set top [expr {$y_array + [dict get $plan top]}]
    foreach x [list $x_ntie $x_ptie] {
        draw::rect metal2 [expr {$x_rwl + $x - 100}] 0 [expr {$x_rwl + $x + 100}] $bottom
        draw::rect metal2 [expr {$x_rwl + $x - 100}] $last [expr {$x_rwl + $x + 100}] \
            [expr {$top + 2 * $height}]
    }
    draw::rect metal2 [expr {$x_rwl + $x_done - 100}] [expr {-$done_depth - 145}] \
        [expr {$x_rwl + $x_done + 100}] $bottom
    return [dict create vdd [expr {$x_rwl + $x_ntie}] vss [expr {$x_rwl + $x_ptie}] \
        done_n [expr {$x_rwl + $x_done}]]
}

# Draw the SL drivers at both ends of every row pair
# SL_SEL reaches the drivers on Metal4 along the pair's lower bitline edge
# and drops to each driver's Metal2 input beside it. The drivers' VDD ties
# and VSS rails are joined into columns, which meet the supply lines.
proc tile::sl_drivers {t lines} {
    dict with t {}
    set rails {}
    set pair 0
    foreach {lower -} [lrange [dict get $plan rows] 0 [expr {$rows - 1}]] {
        set base [expr {$y_array + [lindex $lower 0]}]
        set y_select [expr {$base + 300}]
        set y_sl [expr {$base + $height}]
        foreach x [list $x_sl $x_sl_right] end {left right} {
            set names [list SL_SEL {} SL [expr {$end eq "left" ? "SL_$pair" : ""}] VDD {} VSS {}]
            draw::within [draw::move $x $base] {
                set found [draw::naming $names [tile::inner_nets $t] {sl_driver::draw}]
            }
            foreach net {vdd vss} {
                dict lappend rails $end,$net [tile::mapped [draw::move $x $base] [dict get $found $net]]
            }

            # Drop SL_SEL from Metal4 beside the driver
            set x_drop [expr {$x - $drop}]
            draw::rect metal2 [expr {$x_drop - 160}] [expr {$y_select - 100}] [expr {$x + 10}] \
                [expr {$y_select + 100}]
            draw::via via2 $x_drop $y_select
            draw::via via3 $x_drop $y_select
            draw::rect metal3 [expr {$x_drop - 100}] [expr {$y_select - 360}] \
                [expr {$x_drop + 100}] [expr {$y_select + 360}]
        }
        draw::rect metal4 [expr {$x_sl - $drop - 145}] [expr {$y_select - 100}] \
            [expr {$x_sl_right - $drop + 145}] [expr {$y_select + 100}]
        draw::label SL_SEL_$pair metal2 [expr {$x_sl - $drop + 100}] $y_select 1

        # Bridge the SL strap to the array on Metal4 and Metal5
        # Metal5 is as wide as the bitcells' over the drivers too.
        set m5_half [expr {$height - $rules::m5_wide_space / 2}]
        foreach {x0 x1} [list [expr {$x_sl + $sl_width}] 0 $x_right $x_sl_right] {
            draw::rect metal4 $x0 [expr {$y_sl - 500}] $x1 [expr {$y_sl + 500}]
            for {set x [expr {$x0 + 500}]} {$x < $x1 - 300} {incr x 1000} {
                draw::centred via4 $x $y_sl $rules::via_drawn $rules::via_drawn
            }
        }
        draw::rect metal5 $x_sl [expr {$y_sl - $m5_half}] 0 [expr {$y_sl + $m5_half}]
        draw::rect metal5 $x_right [expr {$y_sl - $m5_half}] [expr {$x_sl_right + $sl_width}] \
            [expr {$y_sl + $m5_half}]
        incr pair
    }

    # Join each end's ties and rails into columns that reach the supply lines
    set heights [concat [dict get $lines vss] [dict get $lines vdd]]
    set low [expr {[tcl::mathfunc::min {*}$heights] - 300}]
    set high [expr {[tcl::mathfunc::max {*}$heights] + 300}]
    set columns {}
    foreach end {left right} {
        foreach net {vdd vss} layer {metal1 metal2} {
            set first [lindex [dict get $rails $end,$net] 0]
            lassign $first x0 - x1
            set x0 [expr {max($x0, $x1 - 300)}]
            draw::rect $layer $x0 $low $x1 $high
            dict set columns $end,$net [expr {($x0 + $x1) / 10 * 5}]
        }
    }
    return $columns
}

# Draw a tile of rows by data columns of one variant
# From the bottom up: the column periphery (sense pair, load capacitor and
# precharge, the detector on the replica), a row of edge dummies, the bitcell
# rows in mirrored pairs with a tap row after every tap_every rows, and a row
# of edge dummies. The RWL drivers and the SL drivers sit on the left, the
# replica columns and the SL drivers' other ends on the right, and a guard
# ring surrounds it all.
proc tile::draw {variant rows columns {params {}}} {
    set t [tile::placement $variant $rows $columns $params]
    dict with t {}
    draw::naming {} [tile::inner_nets $t] {
        set x_left [expr {$variant eq "sl" ? $x_sl : $x_rwl - $gap - $port_margin}]

        # Columns with their periphery
        for {set j 0} {$j < $total} {incr j} {
            set found [tile::column $t $j]
            if {$j == 0} {
                set rails $found
            }
            if {[dict exists $found done_n]} {
                set detector $found
            }
        }

        # Carry PRE_N and the load capacitors' VSS strap over the load columns
        if {$load_columns} {
            set x0 [expr {$columns * $width}]
            set x1 [expr {$first_replica * $width}]
            lassign [dict get $rails pre_n] - y0 - y1
            draw::rect metal3 $x0 $y0 $x1 $y1
            lassign [lindex [dict get $rails vss] end] - y0 - y1
            draw::rect metal1 $x0 $y0 $x1 $y1
        }

        # Join the replica columns' RBLs on Metal3 across their load capacitors
        set g [bitcell::geometry {}]
        set y_join [expr {$sense + $load_replica / 2 / 5 * 5}]
        set xs {}
        for {set j $first_replica} {$j < $total} {incr j} {
            lassign [draw::apply [array::column_frame $j $width] [dict get $g d_mid] 0] x
            draw::via via2 $x $y_join {v h}
            lappend xs $x
        }
        draw::rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 145}] [expr {$y_join - 100}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 145}] [expr {$y_join + 100}]

        # Drivers and supply lines
        set lines [dict get $rails lines]
        set trunks [tile::rwl_drivers $t $x_left [dict get $lines ties]]
        set x_lines_right [expr {$x_right + $trunk_vdd + 200}]
        if {$variant eq "sl"} {
            set ends [tile::sl_drivers $t $lines]
            set x_lines_left [expr {[dict get $ends left,vdd] - 300}]
            set x_lines_right [expr {max($x_lines_right, [dict get $ends right,vss] + 300)}]
        } else {
            set x_lines_left [expr {[dict get $trunks vdd] - 300}]
        }
        foreach net {vss vdd} {
            foreach y [dict get $lines $net] {
                draw::rect metal3 $x_lines_left [expr {$y - 100}] $x_lines_right [expr {$y + 100}]
                draw::via via2 [dict get $trunks $net] $y {v h}
                if {$variant eq "sl"} {
                    foreach end {left right} {
                        set x [dict get $ends $end,$net]
                        if {$net eq "vdd"} {
                            draw::via via1 $x $y v
                            draw::rect metal2 [expr {$x - 100}] [expr {$y - 360}] \
                                [expr {$x + 100}] [expr {$y + 360}]
                        }
                        draw::via via2 $x $y {v h}
                    }
                }
            }
        }

        # Periphery rails to the left trunks
        foreach net {vdd vss} {
            set x_trunk [dict get $trunks $net]
            foreach rail [dict get $rails $net] {
                lassign $rail x0 y0 x1 y1
                draw::rect metal1 [expr {$x_trunk - 200}] $y0 $x0 $y1
                draw::via via1 $x_trunk [expr {($y0 + $y1) / 10 * 5}] h
            }
        }

        # Detector rails to the right trunks
        set y_lower [lindex [dict get $lines vss] 0]
        foreach net {vss vdd} offset [list $trunk_vss $trunk_vdd] {
            set x_trunk [expr {$x_right + $offset}]
            lassign [dict get $detector detector_$net] x0 y0 x1 y1
            draw::rect metal1 $x1 $y0 [expr {$x_trunk + 200}] $y1
            draw::via via1 $x_trunk [expr {($y0 + $y1) / 10 * 5}] h
            draw::rect metal2 [expr {$x_trunk - 100}] $y0 [expr {$x_trunk + 100}] \
                [expr {[lindex [dict get $lines $net] 0] + 145}]
            draw::via via2 $x_trunk [lindex [dict get $lines $net] 0] {v h}
            dict set trunks right_$net $x_trunk
        }

        # DONE_N from the detector to the RWL drivers, below the periphery
        lassign [dict get $detector done_n] x0 - x1
        set x_done [expr {($x0 + $x1) / 2}]
        set y_done [expr {-$done_depth}]
        draw::rect metal2 $x0 [expr {$y_done - 145}] $x1 10
        draw::via via2 $x_done $y_done {v h}
        draw::via via2 [dict get $trunks done_n] $y_done {v h}
        draw::rect metal3 [expr {[dict get $trunks done_n] - 145}] [expr {$y_done - 100}] \
            [expr {$x_done + 145}] [expr {$y_done + 100}]

        # Guard ring around the tile, tied to the VSS trunks
        select top cell
        lassign [box values] left bottom right top
        foreach name {left bottom right top} {
            set $name [expr {int(round([set $name] * 1000))}]
        }
        set ring [list inner_width [expr {$right - $left}] inner_height [expr {$top - $bottom}] \
            clearance $clearance ring_width $ring_width contact_pitch $contact_pitch label 1]
        set sides [dict get [draw::within [draw::move $left $bottom] {guard_ring::draw $ring}] metal]
        set frame [draw::move $left $bottom]
        lassign [tile::mapped $frame [lindex $sides 0]] - ring_bottom - ring_top
        foreach x [list [dict get $trunks vss] [dict get $trunks right_vss]] {
            draw::rect metal2 [expr {$x - 100}] [expr {$ring_bottom}] [expr {$x + 100}] $y_lower
            draw::via via1 $x [expr {($ring_bottom + $ring_top) / 10 * 5}] v
        }
        draw::label VDD metal2 [dict get $trunks vdd] 300 1
    }

    # Mark the tile as a block for its LEF view
    property LEFclass BLOCK
}

# A plain tile of ten rows by one data column, with load columns and without dummy rows, for the tests
proc tile_sample {{params {}}} {
    tile::draw plain 10 1 [dict merge {reference_rows 10} $params]
}
