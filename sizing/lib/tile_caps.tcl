# Read line capacitance of tiles

namespace eval tile_caps {}

# Bound on a load's difference from the 16x16 tile's, in percent
proc tile_caps::bound_pct {} {
    return 5.0
}

# Read lines of a tile by kind
# Returns {kind net} for each data RBL, the replica RBL and each RWL.
proc tile_caps::nets {tile} {
    set nets {}
    for {set c 0} {$c < [dict get $tile columns]} {incr c} {
        lappend nets [list rbl rbl_$c]
    }
    lappend nets {rbl_rep rbl_rep}
    for {set r 0} {$r < [dict get $tile rows]} {incr r} {
        lappend nets [list rwl rwl_$r]
    }
    return $nets
}

# Wiring capacitance in fF of every net, by base name
# Each capacitor counts in full on both of its nets, and a capacitor whose
# two ends are pieces of one net counts on neither, because no charge moves
# through it when the whole net moves.
proc tile_caps::wiring {tile} {
    if {[dict get $tile form] ne "extracted"} {
        error "tile_caps::wiring: [dict get $tile file] is a schematic, not an extraction"
    }
    set wiring {}
    foreach line [dict get $tile body] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        lassign $words name first second value
        set farads [reduce::spice_number $value]
        if {$farads < 0} {
            error "tile_caps::wiring: the capacitor $name of [dict get $tile file] is negative: $value"
        }
        set first [tile_deck::base $first]
        set second [tile_deck::base $second]
        if {$first eq $second} {
            continue
        }
        foreach net [list $first $second] {
            set sum [expr {[dict exists $wiring $net] ? [dict get $wiring $net] : 0.0}]
            dict set wiring $net [expr {$sum + $farads * 1e15}]
        }
    }
    return $wiring
}

# Devices with a terminal on each net, counted by kind
# A kind is the model, the parameters, the terminals on the net and the
# levels of the other terminals, so devices of one kind load the net alike.
# The dict known maps each kind {model parameters terminals levels} to its
# key, and the kinds of the tile are added to it. Returns known and a dict
# of each net's counts by key. A device with its body on one of the nets is
# an error, because the deck holds every body on a rail.
proc tile_caps::kinds {tile nets {known {}}} {
    set counts {}
    foreach net $nets {
        dict set counts $net {}
    }
    foreach device [dict get $tile devices] {
        set model [dict get $device model]
        set on {}
        foreach terminal {drain gate source bulk} {
            set net [tile_deck::base [dict get $device $terminal]]
            if {[dict exists $counts $net]} {
                dict lappend on $net $terminal
            }
        }
        dict for {net terminals} $on {
            if {"bulk" in $terminals} {
                error "tile_caps::kinds: the body of [dict get $device name] is on $net"
            }
            set levels {}
            foreach terminal {drain gate source} {
                if {$terminal ni $terminals} {
                    lappend levels $terminal [tile_caps::level $model [dict get $device $terminal]]
                }
            }
            set kind [list $model [dict get $device parameters] $terminals $levels]
            if {![dict exists $known $kind]} {
                dict set known $kind k[dict size $known]
            }
            set key [dict get $known $kind]
            set net_counts [dict get $counts $net]
            dict incr net_counts $key
            dict set counts $net $net_counts
        }
    }
    return [list $known $counts]
}

# Level of a device terminal that is not on the measured net
# A terminal on an RBL or on VDD stands high, as a precharged RBL does, one
# on VSS low, and one on any other net on the body rail of its device, low
# for an nfet and high for a pfet.
proc tile_caps::level {model net} {
    set net [tile_deck::base $net]
    if {$net eq "vdd" || [string match rbl_* $net]} {
        return high
    }
    if {$net eq "vss"} {
        return low
    }
    return [expr {$model eq "sg13_lv_pmos" ? "high" : "low"}]
}

# Deck of the capacitance of each device kind at a corner
# Each kind gets its own device, with its terminals on the net tied to a
# source of VDD carrying the AC drive, the level of a precharged RBL and of
# a selected RWL. Its other terminals stand at their levels, and its body on
# the body rail. Each source feeds only its own device, so one AC run at
# 1 MHz gives every kind's capacitance from the imaginary part of its
# source's current.
proc tile_caps::deck {known corner} {
    set lines [list "Device capacitance of each kind at [dict get $corner name]" [sim::header $corner] \
        "vhigh high 0 dc {vsupply}" "vlow low 0 dc 0"]
    set names {}
    dict for {kind key} $known {
        lassign $kind model parameters terminals levels
        set nodes {}
        foreach terminal {drain gate source} {
            lappend nodes [expr {$terminal in $terminals ? "n$key" : [dict get $levels $terminal]}]
        }
        set body [expr {$model eq "sg13_lv_pmos" ? "high" : "low"}]
        lappend lines "x$key [join $nodes] $body $model [join $parameters]" \
            "v$key n$key 0 dc {vsupply} ac 1"
        lappend names c_$key
    }
    lappend lines .control "ac lin 1 1e6 1e6"
    foreach name $names {
        set key [string range $name 2 end]
        lappend lines "let $name = -imag(i(v$key)) / (2 * pi * 1e6) * 1e15"
    }
    lappend lines "print [join $names]" .endc .end
    return [list [join $lines \n] $names]
}

# Total capacitance in fF of each net
# Each net gets its wiring, its device part from the counts of each kind
# and the capacitance of each kind (a dict of c_KEY in fF), and their sum.
# A net with neither wiring nor a device is missing from the tile.
proc tile_caps::totals {tile wiring counts capacitances} {
    set totals {}
    dict for {net net_counts} $counts {
        if {![dict exists $wiring $net] && [dict size $net_counts] == 0} {
            error "tile_caps::totals: the extracted tile [dict get $tile file] has no net $net"
        }
        set wire [expr {[dict exists $wiring $net] ? [dict get $wiring $net] : 0.0}]
        set devices 0.0
        dict for {key count} $net_counts {
            if {![dict exists $capacitances c_$key]} {
                error "tile_caps::totals: no capacitance of the device kind $key"
            }
            set devices [expr {$devices + $count * [dict get $capacitances c_$key]}]
        }
        dict set totals $net [dict create wiring $wire devices $devices total [expr {$wire + $devices}]]
    }
    return $totals
}

# Mean of the totals of one kind of net
proc tile_caps::mean {values} {
    if {[llength $values] == 0} {
        error "tile_caps::mean: no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Net farthest from a reference, in percent of the reference
# Each entry is {net fF}. Returns {net fF difference_pct}, the first net on
# a tie.
proc tile_caps::worst {entries reference} {
    if {![reduce::finite $reference] || $reference <= 0} {
        error "tile_caps::worst: the reference [list $reference] is not a positive number"
    }
    set distances {}
    set signed {}
    foreach entry $entries {
        if {[catch {llength $entry} size] || $size != 2} {
            error "tile_caps::worst: entry [list $entry] is not two elements"
        }
        lassign $entry net value
        if {![reduce::finite $value]} {
            error "tile_caps::worst: the capacitance of $net is not a number: [list $value]"
        }
        set pct [expr {100.0 * ($value - $reference) / $reference}]
        dict set signed $net [list $value $pct]
        lappend distances [list $net total [expr {abs($pct)}]]
    }
    set net [lindex [reduce::extreme tile_caps::worst $distances 0 greatest] 1]
    return [list $net {*}[dict get $signed $net]]
}

# Met or missed against the bound, on the size of a difference in percent
proc tile_caps::verdict {difference_pct} {
    if {![reduce::finite $difference_pct]} {
        error "tile_caps::verdict: [list $difference_pct] is not a number"
    }
    return [expr {abs($difference_pct) <= [tile_caps::bound_pct] ? "met" : "missed"}]
}

# Reference tile and compared kinds of a tile
# A tile of fewer rows than the 16x16 tile of its variant is compared on its
# data RBLs and replica RBL, and a 16-row tile of fewer columns on its RWLs.
# Returns {reference kinds}, or an empty list for a 16x16 tile.
proc tile_caps::comparison {tile} {
    set rows [dict get $tile rows]
    set columns [dict get $tile columns]
    if {$rows == 16 && $columns == 16} {
        return {}
    }
    if {$rows < 16} {
        return [list [tile_netlist::name [dict get $tile variant] 16 16] {rbl rbl_rep}]
    }
    if {$rows == 16 && $columns < 16} {
        return [list [tile_netlist::name [dict get $tile variant] 16 16] {rwl}]
    }
    error "tile_caps::comparison: [dict get $tile name] has no 16x16 tile to compare with"
}

# Totals of the lines of one kind of a tile, as {net fF} pairs
proc tile_caps::lines_of {tile totals kind where} {
    set entries {}
    foreach pair [tile_caps::nets $tile] {
        lassign $pair line_kind net
        if {$line_kind eq $kind} {
            if {![dict exists $totals $net total]} {
                error "tile_caps::compare: no total of $net$where"
            }
            lappend entries [list $net [dict get $totals $net total]]
        }
    }
    return $entries
}

# Worst line of one kind of a tile against the mean of its reference tile
# Each tile is a dict with at least rows and columns, and each totals dict
# gives a dict with total for every line of the tile. Returns
# {net fF reference_fF difference_pct} of the worst line of the kind (rbl,
# rbl_rep or rwl).
proc tile_caps::compare {tile totals reference reference_totals kind} {
    set entries [tile_caps::lines_of $tile $totals $kind ""]
    set values [lmap entry [tile_caps::lines_of $reference $reference_totals $kind " in the reference tile"] {
        lindex $entry 1
    }]
    if {[llength $entries] == 0} {
        error "tile_caps::compare: no line of the kind [list $kind]"
    }
    set mean [tile_caps::mean $values]
    lassign [tile_caps::worst $entries $mean] net value pct
    return [list $net $value $mean $pct]
}
