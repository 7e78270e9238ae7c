# Read path of a 16-row tile for the sizing study

namespace eval column {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# The compute benches' port loads and standard-cell library
source [file join $column::root benches lib compute.tcl]

# Sizes of the read path in micrometres
# Each inverter is {wp lp pstack wn ln nstack pfingers nfingers}, with stacked
# devices in series and each of them drawn as fingers of equal width in
# parallel, as the periphery cells draw them. A finger's narrow width moves
# its threshold, so the fingers count. The sense pair has a high-trip
# inverter (high) and a low-trip inverter (low). The high side restores
# through two output inverters (out), and the low side through a low-trip
# stage (fast) and an output inverter, because the low-trip inverter's weak
# pfet pulls up slowly. The detector inverter on the replica RBL drives the
# DONE_N buffer (done), and DONE_N the NAND of each RWL driver and its
# inverter (rwl). Each stage of that loop is skewed towards the edge that ends
# the read, and the detector is nfet-heavy, so that its trip follows the nfet
# threshold as the low trip does. The DONE driver (done_driver) drives the
# DONE port from DONE_N, outside the loop. Each data RBL carries an nmos gate
# capacitor (cap). Each replica column loads the replica RBL with a capacitor
# of replica_load_type (n on VSS, p on VDD) and replica_load_w by
# replica_load_l, and DONE and every sense output drive one input of
# load_cell and done_wire_ff or output_wire_ff of wire. column::drawn_sizes
# gives these values.
# Each row pair's SL driver (sl) is an inverter with a wide pull-down, and
# SL_SEL high pulls the pair's SL to ground. With sl_model ideal the selected
# pair's SL is a source at ground, and with drawn it is the drivers and the
# strap of the SL study, SL_SEL rising one clock before the read. The strap
# is strap_metals layers of strap_width um in parallel, at the sheet
# resistance of the kit's Magic extraction for Metal4 and Metal5 at its
# high-end corner (0.103 ohm per square, 0.088 typical). Only full_columns
# data columns carry a sense pair and their own RBL.
proc column::defaults {} {
    return [dict merge {
        scheme replica fixed_ns 1.0 ratioed_w 0.3 ratioed_l 0.13
        rows 16 columns 16 pairs 4 full_columns 4
        sl_model ideal placement both_ends clock_ns 1.0
        strap_width 1.0 strap_metals 2 strap_sheet 0.103
        pre_w 2.0 pre_l 0.13
        cap_w 3.5 cap_l 3.0
        high {4.0 0.13 1 0.15 1.0 2 2 1}
        low {0.5 0.13 1 24.0 0.13 1 1 8}
        out {1.0 0.13 1 0.5 0.13 1 1 1}
        fast {0.3 0.13 1 2.0 0.13 1 1 1}
        detector {3.0 0.13 1 18.0 0.13 1 1 6}
        done {1.0 0.13 1 6.0 0.13 1 1 2}
        done_driver {2.0 0.13 1 1.0 0.13 1 1 1}
        nand_wp 3.0 nand_wn 2.0
        rwl {4.0 0.13 1 8.0 0.13 1 2 2}
        sl {4.0 0.13 1 64.0 0.13 1 4 8}
    } [column::drawn_sizes]]
}

# Replica load and port loads as the tile and the compute benches have them
# The replica column's load capacitor comes from tile::defaults in
# nanometres, and the port loads from compute::defaults, so that the study
# follows the drawn tile and the benches that sign it off.
proc column::drawn_sizes {} {
    variable root
    if {[info commands ::tile::replica_load] eq ""} {
        uplevel #0 [list source [file join $root layout tile.tcl]]
    }
    set load [tile::replica_load [tile::defaults]]
    set ports [compute::defaults]
    return [dict create replica_load_type [dict get $load type] \
        replica_load_w [expr {[dict get $load w] / 1000.0}] \
        replica_load_l [expr {[dict get $load l] / 1000.0}] \
        load_cell [dict get $ports load_cell] \
        done_wire_ff [dict get $ports done_wire_ff] \
        output_wire_ff [dict get $ports output_wire_ff]]
}

# Inverter subcircuit with stacked devices, each of its fingers in parallel
# Fingers left out of the sizes count as one.
proc column::inverter {name sizes} {
    lassign $sizes wp lp pstack wn ln nstack pfingers nfingers
    set lines [list ".subckt $name a y vdd vss"]
    foreach type {p n} width [list $wp $wn] length [list $lp $ln] stack [list $pstack $nstack] \
            fingers [list $pfingers $nfingers] rail {vdd vss} {
        if {$fingers eq ""} {
            set fingers 1
        }
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "column::inverter: $name has [list $fingers] ${type}fet fingers"
        }
        set finger [format %.6g [expr {double($width) / $fingers}]]
        set node y
        for {set i 1} {$i <= $stack} {incr i} {
            set next [expr {$i == $stack ? $rail : "$type$i"}]
            for {set f 1} {$f <= $fingers} {incr f} {
                set device x$type$i[expr {$fingers > 1 ? "_$f" : ""}]
                lappend lines "$device $node a $next $rail sg13_lv_${type}mos w=${finger}u l=${length}u ng=1"
            }
            set node $next
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# Subcircuits of the periphery at the given sizes
proc column::periphery {sizes} {
    set lines [list ".include [compute::library]"]
    foreach name {high low out fast detector done done_driver rwl sl} {
        lappend lines [column::inverter inv_$name [dict get $sizes $name]]
    }
    set wp [dict get $sizes nand_wp]
    set wn [dict get $sizes nand_wn]
    lappend lines ".subckt nand2 a b y vdd vss" \
        "xpa y a vdd vdd sg13_lv_pmos w=${wp}u l=0.13u ng=1" \
        "xpb y b vdd vdd sg13_lv_pmos w=${wp}u l=0.13u ng=1" \
        "xna y a mid vss sg13_lv_nmos w=${wn}u l=0.13u ng=1" \
        "xnb mid b vss vss sg13_lv_nmos w=${wn}u l=0.13u ng=1" \
        ".ends nand2"
    lappend lines ".subckt sense_pair rbl or nor and nand vdd vss" \
        "xhigh rbl high_y vdd vss inv_high" "xnor high_y nor vdd vss inv_out" \
        "xor nor or vdd vss inv_out" \
        "xlow rbl low_y vdd vss inv_low" "xnand low_y nand vdd vss inv_fast" \
        "xand nand and vdd vss inv_out" \
        ".ends sense_pair"
    return [join $lines \n]
}

# Read stack of the extracted bitcell as a subcircuit of its own
# The extracted cell's MN6 (drain RBL, gate RWL) and MN5 (gate q, source SL)
# are kept with their drawn sizes, and each wiring capacitor that touches
# RBL, RWL or the read node is kept, to SL, RWL or RBL where it reaches them
# and to VSS elsewhere, because the other nets stand still during a read.
# The drain of MN6 and the source of MN5 are shared with the mirrored row, so
# each keeps half of its extracted area and perimeter. Returns the subcircuit
# and a dict with the RBL and RWL wiring capacitance of one cell in fF. A
# width in um for MN5 replaces the drawn one, for the study of a shrunk MN5.
# The dict also gives the SL's wiring capacitance to the nets that stand
# still (sl), which the subcircuit leaves out.
proc column::read_stack {extracted name {mn5_w {}} {mn6_w {}}} {
    if {![file exists $extracted]} {
        error "column::read_stack: no extracted netlist $extracted"
    }
    set channel [open $extracted]
    set text [read $channel]
    close $channel
    set ports {}
    set devices {}
    set capacitors {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.subckt\s+bitcell_sl\s+(.*)$} $line -> ports]} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            continue
        }
        if {[regexp -nocase {^x\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} \
                $line -> drain gate source body model parameters]} {
            lappend devices [list $drain $gate $source $body $model $parameters]
            continue
        }
        if {[regexp -nocase {^c\S+\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> one two value]} {
            if {![string is double -strict $value]} {
                error "column::read_stack: capacitor value $value in $extracted is not a number"
            }
            lappend capacitors [list $one $two $value]
            continue
        }
        error "column::read_stack: cannot read the line '$line' of $extracted"
    }
    if {$ports ne "WBL WBLB WWL RBL RWL SL VDD VSS"} {
        error "column::read_stack: $extracted has no bitcell_sl with the drawn ports"
    }

    # Find MN6 and MN5 by their connections
    set mn6 {}
    set mn5 {}
    foreach device $devices {
        lassign $device drain gate source body model parameters
        if {$model ne "sg13_lv_nmos"} {
            continue
        }
        if {$gate eq "RWL" && "RBL" in [list $drain $source]} {
            set mn6 $device
        }
        if {"SL" in [list $drain $source] && $gate ni {RWL WWL}} {
            set mn5 $device
        }
    }
    if {$mn6 eq "" || $mn5 eq ""} {
        error "column::read_stack: $extracted has no read stack (MN6 on RBL and RWL, MN5 on SL)"
    }
    set read_node [expr {[lindex $mn6 0] eq "RBL" ? [lindex $mn6 2] : [lindex $mn6 0]}]
    set q [lindex $mn5 1]

    # Devices with the shared diffusion halved
    set lines [list ".subckt $name rbl rwl sl q vss"]
    # MN6 is written with its drain on RBL and MN5 with its source on SL, so a
    # device extracted the other way round has its drain and source swapped
    set mn6_flipped [expr {[lindex $mn6 0] ne "RBL"}]
    set mn6_parameters [column::halve [lindex $mn6 5] [expr {$mn6_flipped ? "s" : "d"}]]
    if {$mn6_flipped} {
        set mn6_parameters [column::swap $mn6_parameters]
    }
    if {$mn6_w ne ""} {
        regsub {(^| )w=[^ ]+} $mn6_parameters "\\1w=${mn6_w}u" mn6_parameters
    }
    lappend lines "xmn6 rbl rwl rn vss sg13_lv_nmos $mn6_parameters"
    set mn5_flipped [expr {[lindex $mn5 2] ne "SL"}]
    set mn5_parameters [column::halve [lindex $mn5 5] [expr {$mn5_flipped ? "d" : "s"}]]
    if {$mn5_flipped} {
        set mn5_parameters [column::swap $mn5_parameters]
    }
    if {$mn5_w ne ""} {
        if {![regsub {(^| )w=[^ ]+} $mn5_parameters "\\1w=${mn5_w}u" mn5_parameters]} {
            error "column::read_stack: MN5 in $extracted has no width to replace"
        }
    }
    lappend lines "xmn5 rn q sl vss sg13_lv_nmos $mn5_parameters"

    # Wiring capacitance of RBL, RWL and the read node
    set names [list RBL rbl RWL rwl SL sl $read_node rn $q q]
    set totals {rbl 0 rwl 0 sl 0}
    set index 0
    foreach capacitor $capacitors {
        lassign $capacitor one two value
        set a [expr {[dict exists $names $one] ? [dict get $names $one] : "vss"}]
        set b [expr {[dict exists $names $two] ? [dict get $names $two] : "vss"}]
        if {$a eq "vss" && $b eq "vss"} {
            continue
        }
        # Count the SL's wiring to the still nets, which the subcircuit leaves out
        if {$a ni {rbl rwl rn} && $b ni {rbl rwl rn}} {
            if {"sl" in [list $a $b] && $a ne $b} {
                dict set totals sl [expr {[dict get $totals sl] + $value * 1e15}]
            }
            continue
        }
        lappend lines "cw[incr index] $a $b $value"
        foreach net {rbl rwl} {
            if {$net in [list $a $b]} {
                dict set totals $net [expr {[dict get $totals $net] + $value * 1e15}]
            }
        }
    }
    lappend lines ".ends $name"
    return [list [join $lines \n] $totals]
}

# Deck of the DC current of one read stack at a corner
# RWL, Q and RBL are at VDD and SL at ground. The stack is the subcircuit
# read_stack of column::read_stack.
proc column::stack_deck {corner stack} {
    return [join [list "Read stack current at [dict get $corner name]" \
        [sim::header $corner] $stack \
        "vdd vdd 0 dc {vsupply}" "vss vss 0 dc 0" "vsl sl 0 dc 0" \
        "vrbl vdd rbl dc 0" \
        "xstack rbl vdd sl vdd vss read_stack" \
        .control op \
        "let stack_ua = i(vrbl) * 1e6" \
        "let read_node_mv = v(xstack.rn) * 1000" \
        "print stack_ua read_node_mv" \
        .endc .end] \n]
}

# Halve the area and perimeter of a shared drain (d) or source (s)
proc column::halve {parameters side} {
    set out {}
    foreach word $parameters {
        if {[regexp "^(a$side|p$side)=(\[0-9.e+-\]+)(\[a-z\]*)\$" $word -> key value unit]} {
            set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6} $unit]
            set word "$key=[expr {$value * $scale / 2}]"
        }
        lappend out $word
    }
    return [join $out]
}

# Swap the drain and source areas and perimeters of a device
proc column::swap {parameters} {
    set out {}
    foreach word $parameters {
        if {[regexp {^([ap])([ds])=(.*)$} $word -> kind side value]} {
            set word "$kind[expr {$side eq "d" ? "s" : "d"}]=$value"
        }
        lappend out $word
    }
    return [join $out]
}

# Stored values of a data column in rows a and b, for the compute bench's pattern
# Columns 0, 1 and 2 hold cases 00, 01 and 10, and the others hold 11
proc column::case_of {column} {
    if {$column < 3} {
        return [lindex {00 01 10} $column]
    }
    return 11
}

# Data columns that carry their own RBL, precharge, capacitor and sense pair
proc column::full_columns {sizes} {
    set sizes [dict merge [column::defaults] $sizes]
    set count [dict get $sizes full_columns]
    if {![string is integer -strict $count] || $count < 4 || $count > [dict get $sizes columns]} {
        error "column::full_columns: full_columns must be 4 to [dict get $sizes columns], not $count"
    }
    set list {}
    for {set c 0} {$c < $count} {incr c} {
        lappend list $c
    }
    return $list
}

# Label of a data column's case in margins and settling times
# The four case columns of the study's first tile are named by their case
# alone, and the columns of a wider tile by case and column (11/15).
proc column::label {sizes c} {
    set case [column::case_of $c]
    if {[llength [column::full_columns $sizes]] == 4} {
        return $case
    }
    return $case/$c
}

# Delay in ps of the read from the start of the deck
# With the drawn SL, SL_SEL rises at 100 ps and the read starts one clock later.
proc column::shift_ps {sizes} {
    set sizes [dict merge [column::defaults] $sizes]
    if {[dict get $sizes sl_model] eq "ideal"} {
        return 0
    }
    return [expr {round(1000 * [dict get $sizes clock_ns])}]
}

# Column pitch along the SL in um, from the drawn bitcell
proc column::pitch_um {} {
    variable root
    if {[info commands ::bitcell::geometry] eq ""} {
        foreach file {rules.tcl bitcell.tcl} {
            uplevel #0 [list source [file join $root layout $file]]
        }
    }
    return [expr {[dict get [bitcell::geometry {}] width] / 1000.0}]
}

# Resistance in ohms of the SL strap over one column pitch
proc column::strap_ohm {sizes {pitch {}}} {
    set sizes [dict merge [column::defaults] $sizes]
    dict with sizes {}
    if {$pitch eq ""} {
        set pitch [column::pitch_um]
    }
    foreach {name value} [list strap_width $strap_width strap_metals $strap_metals strap_sheet $strap_sheet pitch $pitch] {
        if {![string is double -strict $value] || $value <= 0} {
            error "column::strap_ohm: $name must be a positive number, not $value"
        }
    }
    return [expr {$strap_sheet * $pitch / ($strap_width * $strap_metals)}]
}

# Ends of the strap that carry an SL driver
proc column::driver_ends {sizes} {
    set placement [dict get [dict merge [column::defaults] $sizes] placement]
    switch -- $placement {
        one_end - replica_near {return {left}}
        both_ends - both_ends_split {return {left right}}
    }
    error "column::driver_ends: unknown placement $placement"
}

# Columns along the selected pair's SL strap, from the left end
# Each entry is {data c} or {replica k}. With one_end and both_ends the data
# columns sit next to the left drivers and the replica on the right, as in the
# architecture's floorplan. replica_near puts the replica between the left
# drivers and the data columns, and both_ends_split half the replica at each
# end. The replica's columns storing ones (k below pairs) and zeros alternate.
proc column::strap_order {sizes} {
    set sizes [dict merge [column::defaults] $sizes]
    dict with sizes {}
    column::driver_ends $sizes
    set data {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend data [list data $c]
    }
    set replica {}
    for {set j 0} {$j < 2 * $pairs} {incr j} {
        lappend replica [list replica [expr {$j % 2 == 0 ? $j / 2 : $pairs + $j / 2}]]
    }
    switch -- $placement {
        one_end - both_ends {return [concat $data $replica]}
        replica_near {return [concat $replica $data]}
        both_ends_split {
            return [concat [lrange $replica 0 $pairs-1] $data [lrange $replica $pairs end]]
        }
    }
}

# Selected pair's SL: its drivers, the strap and a node for each column
# Each driver end gets an inverter of the SL driver's sizes divided by the
# number of ends. The strap runs from the left end through the centre of each
# column, half a pitch from an end to the first column. Each column carries
# the SL wiring capacitance of its two cells (sl_ff). Returns {lines nodes},
# with nodes a dict from each strap entry ({data c} or {replica k}) to its node.
proc column::source_line {sizes net select sl_ff} {
    set sizes [dict merge [column::defaults] $sizes]
    set ends [column::driver_ends $sizes]
    set order [column::strap_order $sizes]
    set segment [column::strap_ohm $sizes]
    lassign [dict get $sizes sl] wp lp pstack wn ln nstack pfingers nfingers
    set share [llength $ends]
    foreach name {pfingers nfingers} {
        if {[set $name] eq ""} {
            set $name 1
        }
        set $name [expr {max(1, [set $name] / $share)}]
    }
    set lines [list [column::inverter inv_sl_end \
        [list [expr {$wp / $share}] $lp $pstack [expr {$wn / $share}] $ln $nstack $pfingers $nfingers]]]
    set nodes {}
    set previous ${net}_left
    set length [expr {$segment / 2.0}]
    set j 0
    foreach entry $order {
        set node ${net}_$j
        lappend lines "rstrap${net}_$j $previous $node [format %.6g $length]" \
            "cstrap${net}_$j $node 0 [format %.6g [expr {2 * $sl_ff}]]f"
        dict set nodes $entry $node
        set previous $node
        set length $segment
        incr j
    }
    if {"right" in $ends} {
        lappend lines "rstrap${net}_right $previous ${net}_right [format %.6g [expr {$segment / 2.0}]]"
    }
    foreach end $ends {
        lappend lines "xsl_$end $select ${net}_$end vdd vss inv_sl_end"
    }
    return [list [join $lines \n] $nodes]
}

# Largest SL difference in mV between a data column and the replica
# Each entry is {kind index mv} along the strap, kind data or replica. The
# replica's SL is the mean over its columns storing ones (index below pairs),
# because only those draw current. Returns {difference {data c} replica_mv},
# the first data column keeping its place on a tie.
proc column::sl_difference {entries pairs} {
    if {![string is integer -strict $pairs] || $pairs < 1} {
        error "column::sl_difference: pairs must be a whole number of at least 1, not $pairs"
    }
    set sum 0.0
    set count 0
    set data {}
    foreach entry $entries {
        if {[catch {llength $entry} size] || $size != 3} {
            error "column::sl_difference: entry [list $entry] is not three elements"
        }
        lassign $entry kind index value
        if {![reduce::finite $value]} {
            error "column::sl_difference: the SL of $kind $index is not a number: [list $value]"
        }
        if {$kind eq "replica"} {
            if {$index < $pairs} {
                set sum [expr {$sum + $value}]
                incr count
            }
        } elseif {$kind eq "data"} {
            lappend data $entry
        } else {
            error "column::sl_difference: unknown kind $kind"
        }
    }
    if {$count == 0 || [llength $data] == 0} {
        error "column::sl_difference: the entries need data columns and replica columns storing ones"
    }
    set replica [expr {$sum / $count}]
    set best {}
    foreach entry $data {
        lassign $entry kind index value
        set difference [expr {abs($value - $replica)}]
        if {$best eq "" || $difference > [lindex $best 0]} {
            set best [list $difference [list data $index] $replica]
        }
    }
    return $best
}

# Drop in mV along a strap fed from its first column
# Segment k joins column k - 1 to column k and carries the current of every
# column from k on, each column drawing its count of stacks at stack_ua.
proc column::strap_drop_mv {segment_ohm counts stack_ua} {
    foreach value [list $segment_ohm $stack_ua {*}$counts] {
        if {![reduce::finite $value] || $value < 0} {
            error "column::strap_drop_mv: [list $value] is not a number of at least 0"
        }
    }
    if {[llength $counts] < 2} {
        error "column::strap_drop_mv: a strap needs at least two columns"
    }
    set drop 0.0
    for {set k 1} {$k < [llength $counts]} {incr k} {
        set beyond 0
        foreach count [lrange $counts $k end] {
            set beyond [expr {$beyond + $count}]
        }
        set drop [expr {$drop + $segment_ohm * $beyond * $stack_ua * 1e-3}]
    }
    return $drop
}

# Netlist of the tile's read path with a transient of one operation
# Rows a and b are the last pair, whose SL is pulled to ground, and the other
# pairs' SLs are at VDD. Every cell is an extracted read stack with its
# stored value on an ideal node, data_stack in the data columns and
# replica_stack in the replica. The full data columns hold cases 00, 01 and 10
# in columns 0 to 2 and 11 in the rest, each with the precharge pfet, the
# capacitor and the sense pair on its RBL, and the load of a port on each
# sense output. The selected RWLs also drive the read stacks of the other
# data columns, whose RBL is held at VDD and which store zeros. With sl_model
# ideal the SLs are sources, and with drawn each pair has its SL driver and
# the selected pair its strap.
# The scheme decides how the read ends. With replica, the replica RBL carries
# the precharge, its load capacitors and the detector, and the loop from the
# detector to the RWLs has four stages (detector inverter, DONE_N buffer, NAND
# and RWL inverter). With fixed, the RWLs are on for fixed_ns. With ratioed, the
# precharge pfets stay on as loads of ratioed_w and the RWLs stay on.
# Every RBL can be forced through a switch for the DC sweep that finds the trips.
proc column::tile {sizes stacks {sl_ff 0}} {
    set sizes [dict merge [column::defaults] $sizes]
    dict with sizes {}
    set a [expr {$rows - 2}]
    set b [expr {$rows - 1}]
    set full [column::full_columns $sizes]
    set shift [column::shift_ps $sizes]
    set lines [list {*}$stacks [column::periphery $sizes]]

    # Supplies, controls and the forcing switches
    lappend lines "vdd vdd 0 dc {vsupply}" "vss vss 0 dc 0" "vone one 0 dc {vsupply}" \
        "vforce force 0 dc 0" "vswitch switch_on 0 dc 0" \
        ".model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12"
    set pre "vpre pre_n 0 pwl(0 0 [expr {200 + $shift}]p 0 [expr {220 + $shift}]p {vsupply})"
    set in_rise "0 0 [expr {250 + $shift}]p 0 [expr {270 + $shift}]p {vsupply}"
    switch -- $scheme {
        replica {
            lappend lines $pre "vin in_on 0 pwl($in_rise)"
        }
        fixed {
            set off [expr {270 + $shift + 1000 * $fixed_ns}]
            lappend lines $pre \
                "vin in_on 0 pwl($in_rise ${off}p {vsupply} [expr {$off + 20}]p 0)" \
                "vdone done_n 0 dc {vsupply}"
            set pairs 0
        }
        ratioed {
            lappend lines "vpre pre_n 0 dc 0" \
                "vin in_on 0 pwl($in_rise)" \
                "vdone done_n 0 dc {vsupply}"
            set pre_w $ratioed_w
            set pre_l $ratioed_l
            set pairs 0
        }
        default {
            error "column::tile: unknown scheme $scheme"
        }
    }
    set replica_columns [expr {2 * $pairs}]

    # Source lines, the selected pair's last
    set selected [expr {$rows / 2 - 1}]
    set strap {}
    for {set p 0} {$p < $rows / 2} {incr p} {
        if {$sl_model eq "ideal"} {
            lappend lines "vsl$p sl$p 0 dc [expr {$p == $selected ? 0 : "{vsupply}"}]"
        } elseif {$sl_model ne "drawn"} {
            error "column::tile: unknown sl_model $sl_model"
        } elseif {$p == $selected} {
            lappend lines "vsel sl_sel 0 pwl(0 0 100p 0 120p {vsupply})"
            lassign [column::source_line [dict replace $sizes pairs $pairs] sl$p sl_sel $sl_ff] text strap
            lappend lines $text
        } else {
            lappend lines "xsl$p vss sl$p vdd vss inv_sl"
        }
    }

    # SL node of a cell, the strap's node for the selected pair's cells
    set sl_of {apply {{strap entry r rows} {
        if {[dict exists $strap $entry] && $r >= $rows - 2} {
            return [dict get $strap $entry]
        }
        return sl[expr {$r / 2}]
    }}}

    # RWL drivers, rows a and b driven and the others held off
    for {set r 0} {$r < $rows} {incr r} {
        set input [expr {$r == $a || $r == $b ? "in_on" : "vss"}]
        lappend lines "xnand$r $input done_n rwl_b$r vdd vss nand2" \
            "xrwl$r rwl_b$r rwl$r vdd vss inv_rwl"
    }

    # Full data columns and their periphery
    foreach c $full {
        set case [column::case_of $c]
        for {set r 0} {$r < $rows} {incr r} {
            set q one
            if {$r == $a} {set q [expr {[string index $case 0] ? "one" : "vss"}]}
            if {$r == $b} {set q [expr {[string index $case 1] ? "one" : "vss"}]}
            lappend lines "xd${c}_$r rbl$c rwl$r [{*}$sl_of $strap [list data $c] $r $rows] $q vss data_stack"
        }
        lappend lines \
            "xpre$c rbl$c pre_n vdd vdd sg13_lv_pmos w=${pre_w}u l=${pre_l}u ng=1" \
            "xcap$c vss rbl$c vss vss sg13_lv_nmos w=${cap_w}u l=${cap_l}u ng=1" \
            "xsense$c rbl$c or$c nor$c and$c nand$c vdd vss sense_pair" \
            "sforce$c rbl$c force switch_on 0 force_switch"
        foreach output {or nor and nand} {
            lappend lines {*}[column::port_load $sizes $output$c $output_wire_ff]
        }
    }

    # The selected rows' stacks in the other data columns load the RWLs only
    for {set c [llength $full]} {$c < $columns} {incr c} {
        foreach r [list $a $b] {
            lappend lines "xload${c}_$r one rwl$r [{*}$sl_of $strap [list data $c] $r $rows] vss vss data_stack"
        }
    }
    if {$replica_columns == 0} {
        return [join $lines \n]
    }

    # Replica columns with the selected rows' RWLs and SLs
    set rwls {}
    set sls {}
    set by_column {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend rwls rwl$r
        lappend sls sl[expr {$r / 2}]
    }
    if {[dict size $strap]} {
        foreach r [list $a $b] {
            set nodes {}
            for {set k 0} {$k < $replica_columns} {incr k} {
                lappend nodes [dict get $strap [list replica $k]]
            }
            dict set by_column $r $nodes
        }
    }
    lappend lines {*}[column::replica_rbl $sizes $rwls $sls $by_column] \
        "sforce_rep rbl_rep force switch_on 0 force_switch"
    return [join $lines \n]
}

# Replica RBL with its columns, precharge pfet, load capacitors and detector
# Half the columns store ones and half zeros, and each column carries its own
# load capacitor. Row r of every column takes its RWL and SL from the lists
# rwls and sls, unless by_column gives row r a list of SL nodes, one for each
# replica column. The detector inverter drives det_y, the DONE_N buffer
# done_n, and the DONE driver the port done with its load.
proc column::replica_rbl {sizes rwls sls {by_column {}}} {
    set sizes [dict merge [column::defaults] $sizes]
    dict with sizes {}
    set replica_columns [expr {2 * $pairs}]
    set lines {}
    for {set c 0} {$c < $replica_columns} {incr c} {
        set q [expr {$c < $pairs ? "one" : "vss"}]
        for {set r 0} {$r < $rows} {incr r} {
            set sl [lindex $sls $r]
            if {[dict exists $by_column $r]} {
                set sl [lindex [dict get $by_column $r] $c]
            }
            lappend lines "xr${c}_$r rbl_rep [lindex $rwls $r] $sl $q vss replica_stack"
        }
        lappend lines [column::replica_load $sizes xcap_rep$c]
    }
    lappend lines \
        "xpre_rep rbl_rep pre_n vdd vdd sg13_lv_pmos w=[expr {$pre_w * $replica_columns}]u l=${pre_l}u ng=1" \
        "xdetector rbl_rep det_y vdd vss inv_detector" \
        "xdone_n det_y done_n vdd vss inv_done" \
        "xdone_driver done_n done vdd vss inv_done_driver" \
        {*}[column::port_load $sizes done $done_wire_ff]
    return $lines
}

# Device line of one replica column's load capacitor, its gate on the replica RBL
# Type n has its drain, source and body on VSS, and type p on VDD.
proc column::replica_load {sizes name} {
    set sizes [dict merge [column::defaults] $sizes]
    dict with sizes {}
    foreach key {replica_load_w replica_load_l} {
        set value [set $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "column::replica_load: $key must be a positive number of um, not [list $value]"
        }
    }
    switch -- $replica_load_type {
        n {set rail vss}
        p {set rail vdd}
        default {error "column::replica_load: unknown type [list $replica_load_type]"}
    }
    return "$name $rail rbl_rep $rail $rail sg13_lv_${replica_load_type}mos w=${replica_load_w}u l=${replica_load_l}u ng=1"
}

# Load of one output port: one input of load_cell and wire_ff of wire
proc column::port_load {sizes net wire_ff} {
    return [compute::port_load $net [dict get [dict merge [column::defaults] $sizes] load_cell] $wire_ff]
}

# Control block of one operation: the trips first, then the transient
# Each RBL is forced through its switch for a DC sweep that finds the trip of
# each sensing inverter, the switches open, and the transient runs to end_ns.
# It prints the RWL crossings, each RBL at the end and, with a replica, the
# detector's crossing. With the drawn SL it prints the selected pair's SL at
# each column at the RWL's 50% rise and its peak through the read. The outputs
# and the RWL go to outputs.txt.
proc column::control {corner sizes end_ns} {
    set sizes [dict merge [column::defaults] $sizes]
    set scheme [dict get $sizes scheme]
    if {$scheme ne "replica"} {
        dict set sizes pairs 0
    }
    set full [column::full_columns $sizes]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set sample [format %.4g [expr {$end_ns - 0.01}]]
    set lines [list .control "alter vswitch dc=1" "dc vforce 0 $vdd 0.002"]
    foreach c $full {
        lappend lines "meas dc trip_high_$c when v(xsense$c.high_y)=$half cross=1" \
            "meas dc trip_low_$c when v(xsense$c.low_y)=$half cross=1"
    }
    # Keep the detector's trip in a variable, because the transient starts a new plot
    if {$scheme eq "replica"} {
        lappend lines "meas dc trip_detector when v(det_y)=$half cross=1" \
            "set detector_trip = \$&trip_detector"
    }
    lappend lines "alter vswitch dc=0" "tran 2p ${end_ns}n" \
        "meas tran t_rwl_rise when v(rwl15)=$half rise=1"
    if {$scheme ne "ratioed"} {
        lappend lines "meas tran t_rwl_fall when v(rwl15)=$half fall=1"
    }
    foreach c $full {
        lappend lines "meas tran level_$c find v(rbl$c) at=${sample}n"
    }
    if {[dict get $sizes sl_model] eq "drawn"} {
        set start [expr {[column::shift_ps $sizes] + 250}]
        set net sl[expr {[dict get $sizes rows] / 2 - 1}]
        set count [llength [column::strap_order $sizes]]
        for {set j 0} {$j < $count} {incr j} {
            lappend lines "meas tran sl_rwl_$j find v(${net}_$j) when v(rwl15)=$half rise=1" \
                "meas tran sl_peak_$j max v(${net}_$j) from=${start}p to=${end_ns}n"
        }
    }
    set vectors {v(rwl15)}
    foreach c $full {
        lappend vectors v(or$c) v(nor$c) v(and$c) v(nand$c)
    }
    if {$scheme eq "replica"} {
        lappend lines "meas tran level_replica find v(rbl_rep) at=${sample}n" \
            "meas tran t_detector when v(rbl_rep)=\$detector_trip fall=1"
        lappend vectors v(rbl_rep)
    }
    lappend lines "wrdata outputs.txt [join $vectors]" .endc .end
    return [join $lines \n]
}

# Settling time of each output from the waveforms that ngspice wrote
# The file holds a time column and a value column for each vector, in the
# order of names. An output settles when it enters the band of 10% of VDD
# around its correct level and stays there to the end. The time is given in
# ns after t_ref, and an output outside its band at the end is never correct.
# Returns a list of {case output time} for the window reducer.
proc column::settle {file names cases vdd t_ref} {
    set table [reduce::table $file $names]
    set band [expr {0.1 * $vdd}]
    set result {}
    dict for {case columns} $cases {
        dict for {output correct} [reduce::expected $case] {
            set name [dict get $columns $output]
            if {![dict exists $table $name] || $name eq "scale"} {
                error "column::settle: $file has no vector $name"
            }
            set settled [reduce::settle [dict get $table scale] [dict get $table $name] \
                [expr {$correct * $vdd}] $band]
            if {$settled eq "never"} {
                lappend result [list $case $output never]
            } else {
                lappend result [list $case $output [expr {max(0.0, ($settled - $t_ref) * 1e9)}]]
            }
        }
    }
    return $result
}
