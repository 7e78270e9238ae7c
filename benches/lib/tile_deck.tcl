# Decks around a tile netlist

namespace eval tile_deck {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
source [file join $tile_deck::root netlist tile.tcl]

# Cells whose subcircuits a schematic tile instantiates
proc tile_deck::cells {} {
    return {bitcell_sl bitcell_plain replica_sl replica_sl_zero replica_plain replica_plain_zero
        edge_dummy precharge rbl_load sense_pair detector rwl_driver sl_driver}
}

# Read a tile netlist
# Returns a dict with the file, the subcircuit's name, variant, rows, columns
# and ports, its body lines and its form: schematic when it instantiates the
# cells' subcircuits, extracted when it holds devices only. The dict nets
# holds every net of the body in lower case. A schematic body also gives
# instances, the words of each instance line by its name, and an extracted
# body devices, its MOS devices as dicts, each with its parameters as a list
# of name=value words.
proc tile_deck::load {file} {
    if {![file isfile $file]} {
        error "no tile netlist $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel

    # Join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # Find the tile's subcircuit
    set tile {}
    set body {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$inside} {
                error "$file holds a subcircuit inside another"
            }
            if {![regexp -nocase {^array_(sl|plain)_([0-9]+)x([0-9]+)$} [lindex $words 1] -> variant rows columns]} {
                continue
            }
            if {[dict size $tile]} {
                error "$file holds more than one tile"
            }
            set variant [string tolower $variant]
            set tile [dict create file $file name [lindex $words 1] variant $variant \
                rows $rows columns $columns ports [lrange $words 2 end]]
            set inside 1
            continue
        }
        if {$inside && $keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend body $line
        }
    }
    if {![dict size $tile]} {
        error "$file holds no tile subcircuit array_VARIANT_ROWSxCOLUMNS"
    }
    if {$inside} {
        error "the tile of $file has no .ends"
    }
    dict with tile {}
    if {[catch {tile_netlist::check $variant $rows $columns} message]} {
        error "[dict get $tile name] of $file is no tile: $message"
    }
    set expected [concat {*}[tile_netlist::ports $variant $rows $columns]]
    if {[string toupper $ports] ne $expected} {
        error "the ports of [dict get $tile name] in $file are not those of the tile"
    }
    dict set tile body $body

    # Tell the two forms apart by the bitcell instances
    set form extracted
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [string tolower [lindex $words end]] eq "bitcell_$variant"} {
            set form schematic
            break
        }
    }
    dict set tile form $form
    if {$form eq "schematic"} {
        set instances {}
        set nets {}
        foreach line $body {
            set words [string tolower [regexp -all -inline {\S+} $line]]
            if {[string match x* [lindex $words 0]]} {
                dict set instances [lindex $words 0] $words
                foreach net [lrange $words 1 end-1] {
                    if {[string first = $net] < 0} {
                        dict set nets $net 1
                    }
                }
            }
        }
        dict set tile instances $instances
        dict set tile nets $nets
    } else {
        lassign [tile_deck::elements $body $file] nets devices
        dict set tile nets $nets
        dict set tile devices $devices
    }
    return $tile
}

# Nets and MOS devices of an extracted body
# Comments and blank lines are passed over, capacitors and resistors are
# read for their nets, and any other line than those and MOS devices is an
# error.
proc tile_deck::elements {body file} {
    set nets {}
    set devices {}
    foreach line $body {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $trimmed]
        switch -glob -- [string tolower [lindex $words 0]] {
            c* - r* {
                if {[llength $words] != 4} {
                    error "cannot read the line '$trimmed' of $file"
                }
                set terminals [lrange $words 1 2]
            }
            x* {
                if {![regexp -nocase {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)((\s+[a-z_]+=\S+)+)$} \
                        $trimmed -> name drain gate source bulk model parameters]} {
                    error "cannot read the device line '$trimmed' of $file"
                }
                set terminals [list $drain $gate $source $bulk]
                lappend devices [dict create name $name model [string tolower $model] \
                    drain [string tolower $drain] gate [string tolower $gate] \
                    source [string tolower $source] bulk [string tolower $bulk] \
                    parameters [string tolower [regexp -all -inline {\S+} $parameters]]]
            }
            default {
                error "cannot read the line '$trimmed' of $file"
            }
        }
        foreach net $terminals {
            dict set nets [string tolower $net] 1
        }
    }
    return [list $nets $devices]
}

# Base name of an extracted net, in lower case
# Magic's resistance extraction names the pieces of a net NET__LABEL..., so
# every piece of the net NET has the base name NET.
proc tile_deck::base {net} {
    set net [string tolower $net]
    set cut [string first __ $net]
    if {$cut > 0} {
        return [string range $net 0 [expr {$cut - 1}]]
    }
    return $net
}

# Deck node of a net of the tile, the tile placed as xtile
proc tile_deck::net {tile net} {
    set net [string tolower $net]
    if {![dict exists [dict get $tile nets] $net]} {
        error "the [dict get $tile form] tile [dict get $tile file] has no net $net"
    }
    return xtile.$net
}

# Deck node of a net inside one of the tile's cells, the tile placed as xtile
# The schematic keeps the cell's net inside its instance (xtile.xb14_3.q),
# and the extraction names it after the flattened schematic (xtile.xb14_3_q).
proc tile_deck::inner {tile instance net} {
    set instance [string tolower $instance]
    set net [string tolower $net]
    if {[dict get $tile form] eq "extracted"} {
        if {![dict exists [dict get $tile nets] ${instance}_$net]} {
            error "the extracted tile [dict get $tile file] has no net ${instance}_$net"
        }
        return xtile.${instance}_$net
    }
    tile_deck::instance_line $tile $instance
    return xtile.$instance.$net
}

# Words of a schematic tile's instance line, in lower case
proc tile_deck::instance_line {tile instance} {
    set instance [string tolower $instance]
    if {![dict exists [dict get $tile instances] $instance]} {
        error "the tile [dict get $tile file] has no instance $instance"
    }
    return [dict get $tile instances $instance]
}

# Solver and include lines of a deck: the cells' netlists for a schematic, then the tile
# Solve with KLU, because with the kit's default, Sparse 1.3, ngspice had
# not finished the initial solution of the extracted 16x16 tile after 21
# minutes, where KLU took 5.4 minutes for it and a transient of 1 ns. On the
# schematic tile both gave the same SL to 0.01 mV at ff_cold.
# Start the operating point with gmin stepping (noopiter), because the first
# direct iteration on the extracted tile can meet a singular matrix at a
# model's noise node, which ngspice reports as a warning before it recovers.
# The extracted tile's SL came out the same to 0.001 mV either way.
proc tile_deck::includes {tile} {
    variable root
    set lines {".options klu noopiter"}
    if {[dict get $tile form] eq "schematic"} {
        foreach cell [tile_deck::cells] {
            set file [file join $root netlist $cell.spice]
            if {![file isfile $file]} {
                error "no cell netlist $file"
            }
            lappend lines ".include $file"
        }
    }
    lappend lines ".include [file normalize [dict get $tile file]]"
    return $lines
}

# Instance line of the tile in a deck
# The write bitlines are held at VDD and the write word lines at VSS. Every
# other port is a deck node of its own name in lower case.
proc tile_deck::instance {tile} {
    set nodes {}
    foreach port [dict get $tile ports] {
        set port [string tolower $port]
        switch -glob -- $port {
            wbl_* - wblb_* - vdd {lappend nodes vdd}
            wwl_* - vss {lappend nodes vss}
            default {lappend nodes $port}
        }
    }
    return "xtile [join $nodes] [dict get $tile name]"
}

# Values of the compute pattern in rows a and b of a data column
# Columns 0, 1 and 2 hold cases 00, 01 and 10, and the others hold 11.
proc tile_deck::case_of {column} {
    if {$column < 3} {
        return [lindex {00 01 10} $column]
    }
    return 11
}

# Initial condition lines of stored values
# Each entry of cells is {row column value}, with value 1 or 0. The keyword
# is .ic for a transient and .nodeset for an operating point.
proc tile_deck::store {tile cells vdd keyword} {
    set lines {}
    foreach cell [tile_deck::cell_nodes $tile $cells] {
        lassign $cell r c value q qb
        lappend lines "$keyword v($q)=[expr {$value ? $vdd : 0}] v($qb)=[expr {$value ? 0 : $vdd}]"
    }
    return $lines
}

# Deck nodes of the stored cells
# Each entry of cells is {row column value}, with value 1 or 0. Returns for
# each {row column value Q QB}, with Q and QB the cell's deck nodes.
proc tile_deck::cell_nodes {tile cells} {
    set nodes {}
    foreach cell $cells {
        lassign $cell r c value
        if {$value ni {0 1}} {
            error "tile_deck: the cell of row [list $r] and column [list $c] stores [list $value], not 0 or 1"
        }
        set instance XB${r}_$c
        lappend nodes [list $r $c $value [tile_deck::inner $tile $instance q] [tile_deck::inner $tile $instance qb]]
    }
    return $nodes
}

# Bench switches that hold stored values through the operating point
# Each entry of cells is {row column value}, with value 1 or 0. While the
# node hold is high, a switch ties Q of each data cell to the rail of its
# value and QB to the other rail. The source of hold is high at time zero,
# which the transient's operating point takes, and falls to low by
# release_ps. Its DC value is low, so a DC sweep sees every cell free. Each
# switch joins its node to the rail that the node stands at, so it carries
# no current once the cell holds the value. The switches set what .ic sets,
# but ngspice applies every .ic at every iteration of the operating point by
# looking up its row against each node of the circuit, and on the extracted
# 16x16 tile at tt that took about 60 s of a 107 s transient.
proc tile_deck::hold {tile cells vdd release_ps} {
    if {![string is double -strict $release_ps] || $release_ps <= 0} {
        error "tile_deck::hold: a release after [list $release_ps] ps is no time"
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "tile_deck::hold: a supply of [list $vdd] V is no supply"
    }
    set lines [list "vhold hold 0 dc 0 pwl(0 $vdd ${release_ps}p 0)" \
        ".model hold_switch sw vt=[expr {$vdd / 2.0}] vh=[expr {$vdd / 10.0}] ron=1 roff=1e12"]
    foreach cell [tile_deck::cell_nodes $tile $cells] {
        lassign $cell r c value q qb
        lassign [expr {$value ? {vdd vss} : {vss vdd}}] q_rail qb_rail
        lappend lines "shold_${r}_${c}_q $q $q_rail hold 0 hold_switch" "shold_${r}_${c}_qb $qb $qb_rail hold 0 hold_switch"
    }
    return $lines
}
