# SL along the strap of a split-SL tile

namespace eval tile_sl {}

# Bound on the SL difference between a data column and the replica, in mV
proc tile_sl::bound_mv {} {
    return 10.0
}

# Probe node of the SL at every column of one row
# Returns {kind index node} for each data column c (kind data), then for each
# replica cell (kind replica_one or replica_zero by the value it stores). In
# a schematic tile the node is the SL net on the cell's instance, and a
# replica cell's index is its column k. In an extracted tile it is the SL
# terminal of the cell's MN5, and the replica cells are numbered in the
# order of the netlist, because their nets carry no label that names their
# column.
proc tile_sl::probes {tile row} {
    set rows [dict get $tile rows]
    if {![string is integer -strict $row] || $row < 0 || $row >= $rows} {
        error "tile_sl::probes: the tile has no row [list $row]"
    }
    if {[dict get $tile variant] ne "sl"} {
        error "tile_sl::probes: [dict get $tile name] has no SL"
    }
    set sl sl_[expr {$row / 2}]
    set replica_columns [dict get [tile_netlist::sizes] replica_columns]
    set schematic [expr {[dict get $tile form] eq "schematic"}]

    # Data columns
    set probes {}
    for {set c 0} {$c < [dict get $tile columns]} {incr c} {
        if {$schematic} {
            set node [tile_sl::instance_sl $tile XB${row}_$c 6 $sl]
        } else {
            set node xtile.[tile_sl::data_source $tile XB${row}_$c $sl]
        }
        lappend probes [list data $c $node]
    }

    # Replica cells
    if {$schematic} {
        for {set k 0} {$k < $replica_columns} {incr k} {
            set instance XR${row}_$k
            set value [expr {[lindex [tile_deck::instance_line $tile $instance] end] eq "replica_sl" ? "one" : "zero"}]
            lappend probes [list replica_$value $k [tile_sl::instance_sl $tile $instance 3 $sl]]
        }
        return $probes
    }
    set replica [tile_sl::replica_sources $tile $row $sl]
    if {[llength $replica] != $replica_columns} {
        error "tile_sl::probes: the extracted tile has [llength $replica] replica cells in row $row, not $replica_columns"
    }
    set i 0
    foreach cell $replica {
        lassign $cell value node
        lappend probes [list replica_$value $i xtile.$node]
        incr i
    }
    return $probes
}

# SL node of a cell of a schematic tile, from its instance line
proc tile_sl::instance_sl {tile instance position sl} {
    set net [lindex [tile_deck::instance_line $tile $instance] $position]
    if {$net ne $sl} {
        error "tile_sl::probes: [string tolower $instance] is not on $sl"
    }
    return [tile_deck::net $tile $net]
}

# SL terminal of the MN5 of a data cell of an extracted tile
# MN5 is the nmos with its gate on the cell's Q and a channel terminal on a
# piece of the pair's SL.
proc tile_sl::data_source {tile instance sl} {
    set q [string tolower ${instance}_q]
    set found {}
    foreach device [dict get $tile devices] {
        lassign [tile_sl::ends $device] drain source ends
        if {[dict get $device model] eq "sg13_lv_nmos" && [tile_deck::base [dict get $device gate]] eq $q
                && $sl in $ends} {
            lappend found [expr {[lindex $ends 0] eq $sl ? $drain : $source}]
        }
    }
    if {[llength $found] == 0} {
        error "tile_sl::probes: the extracted tile has no MN5 of [string tolower $instance] on $sl"
    }
    if {[llength $found] > 1} {
        error "tile_sl::probes: [llength $found] devices of the extracted tile connect as the MN5 of [string tolower $instance]"
    }
    return [lindex $found 0]
}

# Drain and source of a device, and the base names of the two
proc tile_sl::ends {device} {
    set drain [dict get $device drain]
    set source [dict get $device source]
    return [list $drain $source [list [tile_deck::base $drain] [tile_deck::base $source]]]
}

# Value and SL terminal of the MN5 of each replica cell in a row of an extracted tile
# A replica cell's MN6 is the nmos with its gate on the row's RWL and a
# channel terminal on the replica RBL, and its other terminal is the read
# node. MN5 is the nmos from the read node to a piece of the pair's SL, with
# its gate on VDD in a cell storing a one and on VSS in one storing a zero.
# Returns {one|zero node} for each cell in the order of the netlist.
proc tile_sl::replica_sources {tile row sl} {
    set devices [lmap device [dict get $tile devices] {
        if {[dict get $device model] ne "sg13_lv_nmos"} {
            continue
        }
        set device
    }]

    # Read nodes by the MN6 of each cell
    set read_nodes {}
    foreach device $devices {
        lassign [tile_sl::ends $device] drain source ends
        if {[tile_deck::base [dict get $device gate]] eq "rwl_$row" && "rbl_rep" in $ends} {
            lappend read_nodes [lindex $ends [expr {[lindex $ends 0] eq "rbl_rep"}]]
        }
    }

    # MN5 on each read node
    set cells {}
    foreach node $read_nodes {
        set found {}
        foreach device $devices {
            lassign [tile_sl::ends $device] drain source ends
            if {$node in $ends && $sl in $ends} {
                lappend found [list [tile_deck::base [dict get $device gate]] \
                    [expr {[lindex $ends 0] eq $sl ? $drain : $source}]]
            }
        }
        if {[llength $found] != 1} {
            error "tile_sl::probes: [llength $found] devices of the extracted tile join the replica read node $node to $sl, not one"
        }
        lassign [lindex $found 0] gate terminal
        if {$gate ni {vdd vss}} {
            error "tile_sl::probes: the MN5 on the replica read node $node has its gate on $gate, not on a rail"
        }
        lappend cells [list [expr {$gate eq "vdd" ? "one" : "zero"}] $terminal]
    }
    return $cells
}

# SL difference between the data columns and the replica
# Each entry is {kind index mv}, with kind data, replica_one or replica_zero.
# The replica's SL is the mean over its cells storing ones, because only
# those draw current. The difference is taken at data column 0, the
# farthest from the replica, and the largest difference at any data column
# is given with its column, the first one on a tie. Returns a dict of
# far_mv, replica_mv, difference_mv, worst_mv and worst_column.
proc tile_sl::difference {entries} {
    if {[catch {llength $entries} count] || $count == 0} {
        error "tile_sl::difference: no entries"
    }
    set sum 0.0
    set ones 0
    set data {}
    foreach entry $entries {
        if {[catch {llength $entry} size] || $size != 3} {
            error "tile_sl::difference: entry [list $entry] is not three elements"
        }
        lassign $entry kind index value
        if {![string is integer -strict $index] || $index < 0} {
            error "tile_sl::difference: the column of entry [list $entry] is not a whole number"
        }
        if {![reduce::finite $value]} {
            error "tile_sl::difference: the SL of $kind $index is not a number: [list $value]"
        }
        switch -- $kind {
            data {
                if {[dict exists $data $index]} {
                    error "tile_sl::difference: data column $index is given twice"
                }
                dict set data $index $value
            }
            replica_one {
                set sum [expr {$sum + $value}]
                incr ones
            }
            replica_zero {}
            default {
                error "tile_sl::difference: unknown kind [list $kind]"
            }
        }
    }
    if {$ones == 0 || ![dict exists $data 0]} {
        error "tile_sl::difference: the entries need data column 0 and a replica cell storing ones"
    }
    set replica [expr {$sum / $ones}]
    set distances {}
    foreach c [lsort -integer [dict keys $data]] {
        lappend distances [list $c data [expr {abs([dict get $data $c] - $replica)}]]
    }
    lassign [reduce::extreme tile_sl::difference $distances 0 greatest] worst column
    set far [dict get $data 0]
    return [dict create far_mv $far replica_mv $replica difference_mv [expr {$far - $replica}] \
        worst_mv $worst worst_column $column]
}

# Met or missed against the bound, on the size of a difference
proc tile_sl::verdict {difference_mv} {
    if {![reduce::finite $difference_mv]} {
        error "tile_sl::verdict: [list $difference_mv] is not a number"
    }
    return [expr {abs($difference_mv) <= [tile_sl::bound_mv] ? "met" : "missed"}]
}

# Deck of the selected pair's SL at DC
# Pair p = rows / 2 - 1 is selected (SL_SEL high) and the RWL_IN of its two
# rows are high, every other SL_SEL and RWL_IN low. Precharge is applied, so
# every RBL is held at VDD and the replica's detector keeps DONE_N high.
# Every data cell of the two rows stores a one, and every other data cell a
# zero. Prints the SL at every probe, the two RWLs, DONE_N and Q of every
# data cell of the two rows, in mV.
proc tile_sl::deck {tile corner probes} {
    set rows [dict get $tile rows]
    set columns [dict get $tile columns]
    set pair [expr {$rows / 2 - 1}]
    set a [expr {$rows - 2}]
    set b [expr {$rows - 1}]
    set lines [list "Selected pair's SL at DC on [dict get $tile name] at [dict get $corner name]" \
        [sim::header $corner] {*}[tile_deck::includes $tile] [tile_deck::instance $tile] \
        "vdd vdd 0 dc {vsupply}" "vss vss 0 dc 0" "vpre pre_n 0 dc 0"]
    for {set p 0} {$p < $rows / 2} {incr p} {
        lappend lines "vsel$p sl_sel_$p 0 dc [expr {$p == $pair ? "{vsupply}" : 0}]"
    }
    for {set r 0} {$r < $rows} {incr r} {
        lappend lines "vin$r rwl_in_$r 0 dc [expr {$r == $a || $r == $b ? "{vsupply}" : 0}]"
    }

    # Store the data by .ic and take the operating point from a transient
    # The tile's operating point needs gmin stepping, which drops every
    # .nodeset and leaves each cell at its metastable point (Q at 636 mV at
    # ff_cold on the schematic tile). The .ic values hold through it, so the
    # transient starts from the stored data, and the figures are read at its
    # end, once the nodes that .ic held have settled to their own levels.
    set cells {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            lappend cells [list $r $c [expr {$r == $a || $r == $b}]]
        }
    }
    lappend lines {*}[tile_deck::store $tile $cells [dict get $corner vdd] .ic]

    # Figures at the end of the transient
    set figures {}
    foreach probe $probes {
        lassign $probe kind index node
        lappend figures sl_${kind}_$index $node
    }
    foreach r [list $a $b] {
        lappend figures rwl_mv_$r [tile_deck::net $tile RWL_$r]
        for {set c 0} {$c < $columns} {incr c} {
            lappend figures q_mv_${r}_$c [tile_deck::inner $tile XB${r}_$c q]
        }
    }
    lappend figures done_n_mv [tile_deck::net $tile DONE_N]
    lappend lines .control "save [join [lsort -unique [dict values $figures]]]" \
        "tran 10p 1n"
    dict for {name node} $figures {
        lappend lines "let $name = v($node)\[length(time) - 1\] * 1000"
    }
    lappend lines "print [join [dict keys $figures]]" .endc .end
    return [list [join $lines \n] [dict keys $figures]]
}

# Check that the run held the conditions of the deck
# RWLs of the selected rows, DONE_N and every Q of those rows must lie above
# 90% of VDD, in mV.
proc tile_sl::check {values names vdd_mv} {
    foreach name $names {
        if {![string match sl_* $name] && [dict get $values $name] < 0.9 * $vdd_mv} {
            error "tile_sl::check: $name is [dict get $values $name] mV, under 90% of VDD"
        }
    }
}
