# Tile netlist generator

namespace eval tile_netlist {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach file {layout/rules.tcl layout/tile.tcl} {
    source [file join $tile_netlist::root $file]
}

# Replica columns and the replica RBL's load devices, in um
# They are the layout's, so that the netlist and the layout of a tile agree.
proc tile_netlist::sizes {} {
    set placement [tile::defaults]
    return [dict create \
        replica_columns [dict get $placement replica_columns] \
        replica_load_w [expr {[dict get $placement replica_load_w] / 1000.0}] \
        replica_load_l [expr {[dict get $placement replica_load_l] / 1000.0}]]
}

# Device line of a replica column's load capacitor, a pfet with its gate on the replica RBL
proc tile_netlist::replica_load {name {sizes {}}} {
    set sizes [dict merge [tile_netlist::sizes] $sizes]
    dict with sizes {}
    return "$name VDD RBL_REP VDD VDD sg13_lv_pmos w=${replica_load_w}u l=${replica_load_l}u ng=1"
}

# Refuse a variant or size that makes no tile
proc tile_netlist::check {variant rows columns} {
    if {$variant ni {sl plain}} {
        error "tile.tcl: unknown variant [list $variant], give sl or plain"
    }
    if {![string is integer -strict $rows] || $rows < 2 || $rows % 2} {
        error "tile.tcl: the row count must be an even whole number of at least 2, not [list $rows]"
    }
    if {![string is integer -strict $columns] || $columns < 1} {
        error "tile.tcl: the column count must be a whole number of at least 1, not [list $columns]"
    }
}

# Name of a tile's subcircuit
proc tile_netlist::name {variant rows columns} {
    return array_${variant}_${rows}x$columns
}

# Ports of a tile in order, as a list of groups of names
proc tile_netlist::ports {variant rows columns} {
    set groups {}
    foreach {prefix count} [list WBL $columns WBLB $columns WWL $rows RWL_IN $rows] {
        lappend groups [lmap i [tile_netlist::range $count] {string cat ${prefix}_ $i}]
    }
    if {$variant eq "sl"} {
        lappend groups [lmap p [tile_netlist::range [expr {$rows / 2}]] {string cat SL_SEL_ $p}]
    }
    lappend groups PRE_N
    foreach prefix {OR NOR AND NAND} {
        lappend groups [lmap c [tile_netlist::range $columns] {string cat ${prefix}_ $c}]
    }
    lappend groups {DONE VDD VSS}
    return $groups
}

# Whole numbers from 0 to count - 1
proc tile_netlist::range {count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list $i
    }
    return $list
}

# Subcircuit text of a tile
proc tile_netlist::netlist {variant rows columns {sizes {}}} {
    tile_netlist::check $variant $rows $columns
    set sizes [dict merge [tile_netlist::sizes] $sizes]
    dict with sizes {}
    set title [dict get {sl "Split-SL tile" plain "Plain 8T tile"} $variant]
    set name [tile_netlist::name $variant $rows $columns]
    set loads [tile::loads $rows $columns]
    dict with loads {}
    set first_replica [expr {$columns + $load_columns}]
    set total [expr {$first_replica + $replica_columns}]
    set sl [expr {$variant eq "sl"}]
    set bitcell bitcell_$variant
    set replica_one replica_$variant
    set replica_zero replica_${variant}_zero

    # Title and ports
    set noun [expr {$columns == 1 ? "column" : "columns"}]
    set lines [list "* $title of $rows rows by $columns $noun, written by netlist/tile.tcl" ""]
    set groups [tile_netlist::ports $variant $rows $columns]
    lappend lines ".subckt $name [join [lindex $groups 0]]"
    foreach group [lrange $groups 1 end] {
        lappend lines "+ [join $group]"
    }

    # Column nets: write bitlines and RBL of each tile column
    # A load column's RBL is held at VDD, and the write bitlines of the load
    # and replica columns' dummies are tied to VSS.
    set column_nets {}
    for {set j 0} {$j < $total} {incr j} {
        if {$j < $columns} {
            lappend column_nets [list WBL_$j WBLB_$j RBL_$j]
        } elseif {$j < $first_replica} {
            lappend column_nets {VSS VSS VDD}
        } else {
            lappend column_nets {VSS VSS RBL_REP}
        }
    }

    # Edge dummies below the array
    lappend lines "* Edge dummies below the array"
    for {set j 0} {$j < $total} {incr j} {
        lappend lines "XD0_$j [join [lindex $column_nets $j]] VDD VSS edge_dummy"
    }

    # Bitcell rows in pairs, data columns first, then the replica
    for {set p 0} {$p < $rows / 2} {incr p} {
        lappend lines [expr {$sl ? "* Row pair $p on SL_$p" : "* Row pair $p"}]
        set source [expr {$sl ? " SL_$p" : ""}]
        foreach r [list [expr {2 * $p}] [expr {2 * $p + 1}]] {
            for {set c 0} {$c < $columns} {incr c} {
                lappend lines "XB${r}_$c WBL_$c WBLB_$c WWL_$r RBL_$c RWL_$r$source VDD VSS $bitcell"
            }
            for {set k 0} {$k < $load_columns} {incr k} {
                lappend lines "XL${r}_$k VDD RWL_$r$source VDD VSS $replica_zero"
            }
            for {set k 0} {$k < $replica_columns} {incr k} {
                set cell [expr {$k % 2 ? $replica_zero : $replica_one}]
                lappend lines "XR${r}_$k RBL_REP RWL_$r$source VDD VSS $cell"
            }
        }
    }

    # Dummy rows, the bitcell's devices with their gates off as in the edge dummy
    if {$dummy_rows} {
        lappend lines "* Dummy rows up to [expr {$rows + $dummy_rows}] rows of RBL load"
        for {set r $rows} {$r < $rows + $dummy_rows} {incr r} {
            for {set j 0} {$j < $total} {incr j} {
                lappend lines "XY${r}_$j [join [lindex $column_nets $j]] VDD VSS edge_dummy"
            }
        }
    }

    # Edge dummies above the array
    lappend lines "* Edge dummies above the array"
    for {set j 0} {$j < $total} {incr j} {
        lappend lines "XD1_$j [join [lindex $column_nets $j]] VDD VSS edge_dummy"
    }

    # Column periphery
    set periphery [concat [tile_netlist::range $columns] \
        [lrange [tile_netlist::range $total] $first_replica end]]
    lappend lines "* Precharge"
    foreach j $periphery {
        lappend lines "XP$j [lindex $column_nets $j 2] PRE_N VDD precharge"
    }
    lappend lines "* RBL loads, the replica's as devices"
    foreach j $periphery {
        if {$j < $columns} {
            lappend lines "XC$j RBL_$j VSS rbl_load"
        } else {
            lappend lines [tile_netlist::replica_load XC$j $sizes]
        }
    }
    lappend lines "* Sense pairs"
    for {set c 0} {$c < $columns} {incr c} {
        lappend lines "XS$c RBL_$c OR_$c NOR_$c AND_$c NAND_$c VDD VSS sense_pair"
    }
    lappend lines "* Detector on the replica RBL" "XDET RBL_REP DONE DONE_N VDD VSS detector"

    # Row drivers
    lappend lines "* RWL drivers"
    for {set r 0} {$r < $rows} {incr r} {
        lappend lines "XW$r RWL_IN_$r DONE_N RWL_$r VDD VSS rwl_driver"
    }
    if {$sl} {
        lappend lines "* SL drivers at both ends of each row pair"
        for {set p 0} {$p < $rows / 2} {incr p} {
            foreach end {0 1} {
                lappend lines "XSL${p}_$end SL_SEL_$p SL_$p VDD VSS sl_driver"
            }
        }
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# Write a tile's netlist into a file
proc tile_netlist::write {variant rows columns file} {
    set text [tile_netlist::netlist $variant $rows $columns]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return [regexp -all -line {^X} $text]
}

# Command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh netlist/tile.tcl sl|plain ROWS COLUMNS FILE"
        exit 1
    }
    lassign $argv variant rows columns file
    if {[catch {tile_netlist::write $variant $rows $columns $file} count]} {
        puts stderr $count
        exit 1
    }
    puts "tile.tcl: wrote [tile_netlist::name $variant $rows $columns] with $count instances to $file"
}
