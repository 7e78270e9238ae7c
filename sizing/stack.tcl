# Stack current and RBL load of the sizing study

source [file join [file dirname [file normalize [info script]]] lib study.tcl]
set script stack
set folder [file join $study_root build sizing stack]
set document [file join $study_root doc sizing.md]
set sizes [column::defaults]
set rows [dict get $sizes rows]
set biases {1.2 0.9 0.6}

# Millivolt label of a bias, for the names of figures
proc label {bias} {
    return [format %.0f [expr {1000 * $bias}]]
}

# Periphery on one RBL, the precharge pfet off
# Each part is an instance line on net, named with its suffix
proc periphery_lines {sizes net suffix parts} {
    set cap_w [dict get $sizes cap_w]
    set cap_l [dict get $sizes cap_l]
    set pre_w [dict get $sizes pre_w]
    set pre_l [dict get $sizes pre_l]
    set lines {}
    if {"capacitor" in $parts} {
        lappend lines "xcap$suffix vss $net vss vss sg13_lv_nmos w=${cap_w}u l=${cap_l}u ng=1"
    }
    if {"sense" in $parts} {
        lappend lines "xsense$suffix $net or$suffix nor$suffix and$suffix nand$suffix vdd vss sense_pair"
    }
    if {"precharge" in $parts} {
        lappend lines "xpre$suffix $net vdd vdd vdd sg13_lv_pmos w=${pre_w}u l=${pre_l}u ng=1"
    }
    return $lines
}

# Idle read stacks on one RBL
# RWL is low, q at VDD and SL at VDD, as in the rows that are not read
proc idle_stacks {net suffix first count} {
    set lines {}
    for {set r $first} {$r < $first + $count} {incr r} {
        lappend lines "xs${suffix}_$r $net vss vdd vdd vss read_stack"
    }
    return $lines
}

# Deck of the RBL capacitance at tt, each part on its own RBL
# Each RBL is biased by its own source, and the AC current of that source at
# 1 MHz gives the capacitance. The total RBL carries every part at once.
proc capacitance_deck {corner stack periphery sizes rows biases} {
    set lines [list "RBL capacitance of $rows rows at [dict get $corner name]" \
        [sim::header $corner] $stack $periphery \
        "vdd vdd 0 dc {vsupply}" "vss vss 0 dc 0"]
    set parts {stacks capacitor sense precharge total}
    set bias [lindex $biases 0]
    foreach part $parts {
        lappend lines "v$part rbl_$part 0 dc $bias ac 1"
    }
    lappend lines {*}[idle_stacks rbl_stacks _stacks 0 $rows] \
        {*}[periphery_lines $sizes rbl_capacitor _capacitor capacitor] \
        {*}[periphery_lines $sizes rbl_sense _sense sense] \
        {*}[periphery_lines $sizes rbl_precharge _precharge precharge] \
        {*}[idle_stacks rbl_total _total 0 $rows] \
        {*}[periphery_lines $sizes rbl_total _total {capacitor sense precharge}]
    lappend lines .control
    foreach bias $biases {
        set names {}
        foreach part $parts {
            lappend lines "alter v$part dc = $bias"
        }
        lappend lines "ac lin 1 1e6 1e6"
        foreach part $parts {
            set name ${part}_[label $bias]_ff
            lappend lines "let $name = -imag(i(v$part)) / (2 * pi * 1e6) * 1e15"
            lappend names $name
        }
        lappend lines "print [join $names]"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# Deck of the case 01 fall from the precharged level at tt
# One stack reads a one with SL at ground, the other rows are idle, and the
# precharge pfet is off. The transient starts from RBL at VDD.
proc fall_deck {corner stack periphery sizes rows end_ps} {
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set lines [list "Case 01 RBL fall of $rows rows at [dict get $corner name]" \
        [sim::header $corner] $stack $periphery \
        "vdd vdd 0 dc {vsupply}" "vss vss 0 dc 0" "vsl sl 0 dc 0" \
        "xs_on rbl vdd sl vdd vss read_stack" \
        {*}[idle_stacks rbl "" 1 [expr {$rows - 1}]] \
        {*}[periphery_lines $sizes rbl "" {capacitor sense precharge}] \
        ".ic v(rbl)=$vdd" \
        .control "tran 1p ${end_ps}p" \
        "meas tran rbl_start find v(rbl) at=0" \
        "meas tran t_half when v(rbl)=$half fall=1" \
        "let rbl_start_mv = rbl_start * 1000" \
        "let fall_ps = t_half * 1e12" \
        "print rbl_start_mv fall_ps" \
        .endc .end]
    return [join $lines \n]
}

# Extracted read stack and the periphery
set provenance [sim::provenance]
set written "Written by sizing/stack.tcl on $provenance."
lassign [column::read_stack [operation::extracted] read_stack] stack totals
set periphery [column::periphery $sizes]
set tt [sim::corner tt]

# Stack current at each corner
set corners [sim::corners]
set runs {}
foreach corner $corners {
    set name [dict get $corner name]
    lappend runs [list [file join $folder $name] stack [column::stack_deck $corner $stack] \
        {stack_ua read_node_mv} 1]
}
sim::say $script "stack current at [llength $corners] corners"
set currents {}
set stack_rows {}
foreach corner $corners values [sim::run_many $runs [llength $corners] $script] {
    set name [dict get $corner name]
    set current [dict get $values stack_ua]
    if {$current <= 0} {
        error "stack.tcl: the stack at $name draws no current from RBL ($current uA)"
    }
    dict set currents $name $current
    lappend stack_rows [list $name [dict get $corner vdd] [dict get $corner temp] \
        [study::fixed $current 1] [study::fixed [dict get $values read_node_mv] 0]]
}

# RBL capacitance at tt
sim::say $script "RBL capacitance of $rows rows at tt"
set values [sim::run [file join $folder rbl_cap] rbl_cap \
    [capacitance_deck $tt $stack $periphery $sizes $rows $biases] {} 1]
set wiring [expr {$rows * [dict get $totals rbl]}]
set capacitance {}
foreach bias $biases {
    set sum 0
    foreach part {stacks capacitor sense precharge total} {
        set name ${part}_[label $bias]_ff
        if {![dict exists $values $name]} {
            error "stack.tcl: the capacitance run printed no $name"
        }
        set value [dict get $values $name]
        if {$value <= 0} {
            error "stack.tcl: $part at [label $bias] mV has no positive capacitance ($value fF)"
        }
        dict set capacitance $part $bias $value
        if {$part ne "total"} {
            set sum [expr {$sum + $value}]
        }
    }
    # Parts must add to the total
    set total [dict get $capacitance total $bias]
    if {abs($sum - $total) > 0.005 * $total} {
        error "stack.tcl: the parts at [label $bias] mV add to $sum fF, not the total $total fF"
    }
}
set capacitance_header [list Corner Part "RBL 1.2 V (fF)" "RBL 0.9 V (fF)" "RBL 0.6 V (fF)"]
set capacitance_rows {}
foreach {part title} [list \
        stacks "$rows read stacks (devices and wiring)" \
        wiring "of which wiring ($rows x extracted RBL)" \
        capacitor "Load capacitor [dict get $sizes cap_w]/[dict get $sizes cap_l] um" \
        sense "Sense pair input" \
        precharge "Precharge pfet drain, off" \
        total "Total"] {
    set row [list tt $title]
    foreach bias $biases {
        if {$part eq "wiring"} {
            lappend row [study::fixed $wiring 2]
        } else {
            lappend row [study::fixed [dict get $capacitance $part $bias] 2]
        }
    }
    lappend capacitance_rows $row
}

# Hand fall time against the transient
set vdd [dict get $tt vdd]
set swing [expr {$vdd / 2.0}]
set load [dict get $capacitance total 0.9]
set current [dict get $currents tt]
set hand_ps [expr {1000.0 * $load * $swing / $current}]
set end_ps [expr {100 * int(ceil(4 * $hand_ps / 100))}]
sim::say $script "case 01 fall at tt"
set values [sim::run [file join $folder hand_fall] hand_fall \
    [fall_deck $tt $stack $periphery $sizes $rows $end_ps] {rbl_start_mv fall_ps} 1]
set start_mv [dict get $values rbl_start_mv]
if {abs($start_mv - 1000 * $vdd) > 1} {
    error "stack.tcl: the fall starts from $start_mv mV, not the precharged [expr {1000 * $vdd}] mV"
}
set simulated_ps [dict get $values fall_ps]
set ratio [expr {$hand_ps / $simulated_ps}]
sim::say $script "hand [study::fixed $hand_ps 0] ps, simulated [study::fixed $simulated_ps 0] ps, ratio [study::fixed $ratio 3]"
if {$ratio < 0.8 || $ratio > 1.25} {
    error "stack.tcl: the hand fall time [study::fixed $hand_ps 0] ps is [study::fixed $ratio 3] of the\
        simulated [study::fixed $simulated_ps 0] ps, outside 0.8 to 1.25, so the stack current\
        or the RBL capacitance is off"
}
set fall_header [list Corner "C at 0.9 V (fF)" "Stack (uA)" "Swing (V)" "Hand (ps)" "Simulated (ps)" "Hand / simulated"]
set fall_rows [list [list tt [study::fixed $load 2] [study::fixed $current 1] [study::fixed $swing 2] \
    [study::fixed $hand_ps 0] [study::fixed $simulated_ps 0] [study::fixed $ratio 2]]]

# Tables of the document
sim::write_part $document stack [join [list \
    "The DC current of one extracted read stack with RWL and Q at VDD, RBL at VDD and SL at ground, and the level of its read node." \
    "" $written "" \
    [sim::table {Corner "VDD (V)" "Temp (C)" "Stack (uA)" "Read node (mV)"} $stack_rows]] \n]
sim::write_part $document rbl_cap [join [list \
    "The RBL capacitance of $rows rows at tt, from the AC current at 1 MHz at three RBL levels, with every row idle (RWL low, Q and SL at VDD). The wiring is from the extracted bitcell (`build/extracted/bitcell_sl.spice`) at $provenance, and it is part of the stacks' row, not added again. The total is one RBL with every part on it at once." \
    "" $written "" [sim::table $capacitance_header $capacitance_rows]] \n]
sim::write_part $document hand_fall [join [list \
    "Case 01 at tt falls from VDD to VDD/2. By hand, t = C dV / I with C the total RBL capacitance at 0.9 V and I the stack current at tt. The simulation is the same column, one stack on with SL at ground, the other rows idle, the load capacitor, the precharge pfet off and the sense pair, started from the precharged level. The script stops if the ratio leaves 0.8 to 1.25." \
    "" $written "" [sim::table $fall_header $fall_rows]] \n]
sim::say $script "wrote the parts stack, rbl_cap and hand_fall of doc/sizing.md"
