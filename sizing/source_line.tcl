# SL driver, strap and placement of the sizing study

source [file join [file dirname [file normalize [info script]]] lib study.tcl]
set script source_line
set folder [file join $study_root build sizing source_line]
set document [file join $study_root doc sizing.md]
set provenance [sim::provenance]
set written "Written by `sizing/source_line.tcl` on $provenance."
set jobs [study::jobs]
set sizes [dict merge [column::defaults] {sl_model drawn full_columns 16}]
set rows [dict get $sizes rows]
set net sl[expr {$rows / 2 - 1}]

# Strap options and placements of the study
set straps {
    {m4_1 "Metal4, 1.0 um" 1.0 1}
    {m4_2 "Metal4, 2.0 um" 2.0 1}
    {m45_1 "Metal4 and Metal5, 1.0 um each (drawn)" 1.0 2}
    {m45_2 "Metal4 and Metal5, 2.0 um each" 2.0 2}
}
set placements {
    {one_end "drivers at the left end, replica at the right"}
    {replica_near "drivers at the left end, replica beside them"}
    {both_ends "drivers at both ends, replica at the right"}
    {both_ends_split "drivers at both ends, half the replica at each end"}
}
set widths {16.0 32.0 48.0 64.0 96.0}

# Values stored by a strap entry in the selected rows a and b, as a case
# The worst pattern stores ones in both rows of every data column, and the
# replica's columns below pairs store ones.
proc stored {sizes entry pattern} {
    lassign $entry kind index
    if {$kind eq "replica"} {
        # Return the case as a string, because expr would read 00 as the number 0
        if {$index < [dict get $sizes pairs]} {
            return 11
        }
        return 00
    }
    if {$pattern eq "worst"} {
        return 11
    }
    return [column::case_of $index]
}

# Stacks that a strap entry turns on in the selected rows
proc stacks_on {sizes entry pattern} {
    set case [stored $sizes $entry $pattern]
    return [expr {[string index $case 0] + [string index $case 1]}]
}

# Deck of the selected pair's SL at DC
# The RWLs of rows a and b and every RBL are held at VDD, as at the start of
# a read, and SL_SEL is high. Each strap entry's two stacks draw their current
# through the entry's own RBL source, so the run prints each column's
# current beside its SL.
proc strap_deck {corner stacks sizes sl_ff pattern} {
    global net
    lassign [column::source_line $sizes $net sl_sel $sl_ff] text nodes
    set lines [list "Selected pair's SL at DC at [dict get $corner name]" \
        [sim::header $corner] {*}$stacks [column::periphery $sizes] $text \
        "vdd vdd 0 dc {vsupply}" "vss vss 0 dc 0" "vone one 0 dc {vsupply}" \
        "vsel sl_sel 0 dc {vsupply}"]
    set names {}
    set j 0
    foreach entry [column::strap_order $sizes] {
        lassign $entry kind index
        set stack [expr {$kind eq "data" ? "data_stack" : "replica_stack"}]
        set case [stored $sizes $entry $pattern]
        lappend lines "vrbl_$j one rbl_$j dc 0"
        foreach row {a b} digit [split $case ""] {
            lappend lines "x${row}_$j rbl_$j one [dict get $nodes $entry] [expr {$digit ? "one" : "vss"}] vss $stack"
        }
        lappend names "sl_mv_$j" "column_ua_$j"
        incr j
    }
    lappend lines .control op
    for {set k 0} {$k < $j} {incr k} {
        lappend lines "let sl_mv_$k = v(${net}_$k) * 1000" "let column_ua_$k = i(vrbl_$k) * 1e6"
    }
    foreach end [column::driver_ends $sizes] {
        lappend lines "let end_${end}_mv = v(${net}_$end) * 1000"
        lappend names end_${end}_mv
    }
    lappend lines "print [join $names]" .endc .end
    return [join $lines \n]
}

# Figures of a strap run as entries {kind index value}
proc strap_entries {sizes values prefix} {
    set entries {}
    set j 0
    foreach entry [column::strap_order $sizes] {
        lappend entries [list {*}$entry [dict get $values ${prefix}_$j]]
        incr j
    }
    return $entries
}

# Deck of the SL's restore to VDD at one corner
# Every RWL is low, the SL starts at ground and SL_SEL falls at 100 ps.
proc restore_deck {corner stacks sizes sl_ff} {
    global net
    set vdd [dict get $corner vdd]
    set ninety [format %.4g [expr {0.9 * $vdd}]]
    lassign [column::source_line $sizes $net sl_sel $sl_ff] text nodes
    set lines [list "SL restore at [dict get $corner name]" \
        [sim::header $corner] {*}$stacks [column::periphery $sizes] $text \
        "vdd vdd 0 dc {vsupply}" "vss vss 0 dc 0" "vone one 0 dc {vsupply}" \
        "vsel sl_sel 0 pwl(0 {vsupply} 100p {vsupply} 120p 0)"]
    set j 0
    set last 0
    foreach entry [column::strap_order $sizes] {
        set stack [expr {[lindex $entry 0] eq "data" ? "data_stack" : "replica_stack"}]
        foreach row {a b} {
            lappend lines "x${row}_$j one vss [dict get $nodes $entry] one vss $stack"
        }
        set last $j
        incr j
    }
    set far [expr {[llength [column::driver_ends $sizes]] == 2 ? $last / 2 : $last}]
    lappend lines .control "tran 2p 2n" \
        "meas tran start find v(${net}_$far) at=90p" \
        "meas tran t_select when v(sl_sel)=[format %.4g [expr {$vdd / 2}]] fall=1" \
        "meas tran t_restore when v(${net}_$far)=$ninety rise=1" \
        "let start_mv = start * 1000" \
        "let restore_ps = (t_restore - t_select) * 1e12" \
        "print start_mv restore_ps" .endc .end
    return [join $lines \n]
}

# Extracted stacks and the SL wiring of one cell
set stacks [operation::stacks $sizes]
set sl_ff [operation::sl_ff]
set pitch [column::pitch_um]
set ff_cold [sim::corner ff_cold]
set corners [sim::corners]

# Strap and placement at ff_cold, worst pattern
set runs {}
set options {}
foreach strap $straps {
    lassign $strap strap_tag strap_title width metals
    foreach placement $placements {
        lassign $placement placement_tag
        set option [dict merge $sizes [list placement $placement_tag strap_width $width strap_metals $metals]]
        set required {}
        for {set j 0} {$j < [llength [column::strap_order $option]]} {incr j} {
            lappend required sl_mv_$j column_ua_$j
        }
        lappend runs [list [file join $folder strap ${strap_tag}_$placement_tag] strap \
            [strap_deck $ff_cold $stacks $option $sl_ff worst] $required 1]
        lappend options [list $strap $placement $option]
    }
}
sim::say $script "strap and placement at ff_cold, [llength $runs] runs"
set strap_rows {}
set strap_results {}
foreach item $options values [sim::run_many $runs $jobs $script] {
    lassign $item strap placement option
    set levels [strap_entries $option $values sl_mv]
    set currents [strap_entries $option $values column_ua]
    lassign [column::sl_difference $levels [dict get $option pairs]] difference column replica_mv
    set peak [reduce::extreme source_line $levels 0 greatest]
    set driver [lindex [lsort -real [lmap end [column::driver_ends $option] {dict get $values end_${end}_mv}]] 0]
    set total 0
    set on 0
    foreach entry $currents {
        set total [expr {$total + [lindex $entry 2]}]
        incr on [stacks_on $option [lrange $entry 0 1] worst]
    }
    lappend strap_results [list $strap $placement $option $levels $currents $difference]
    lappend strap_rows [list [lindex $placement 1] [lindex $strap 1] \
        [study::fixed [column::strap_ohm $option $pitch] 3] \
        [study::fixed $driver 1] "[study::fixed [lindex $peak 0] 1] ([lindex $peak 1] [lindex $peak 2])" \
        [study::fixed $replica_mv 1] "[study::fixed $difference 1] (data [lindex $column 1])" \
        [study::verdict $difference 10 max]]
    sim::say $script "[lindex $strap 0] [lindex $placement 0]: $on stacks draw [study::fixed [expr {$total / 1000}] 2] mA, SL difference [study::fixed $difference 1] mV"
}

# Hand sum of the strap's drop against the simulated drop
# The first run is one end with the drawn strap. By hand the drop from the
# first column to the last is the sum over the segments of the strap's
# resistance, from the sheet resistance, times the current of every column
# beyond the segment, each stack at the run's mean stack current.
lassign [lindex $strap_results 0] strap placement option levels currents
if {[dict get $option placement] ne "one_end"} {
    error "source_line.tcl: the hand sum needs the one-end run first"
}
set total 0
set on 0
foreach entry $currents {
    set total [expr {$total + [lindex $entry 2]}]
    incr on [stacks_on $option [lrange $entry 0 1] worst]
}
set mean_ua [expr {$total / $on}]
set counts [lmap entry $currents {stacks_on $option [lrange $entry 0 1] worst}]
set segment [expr {[dict get $option strap_sheet] * $pitch / [dict get $option strap_width]}]
set hand_mv [column::strap_drop_mv $segment $counts $mean_ua]
set simulated_mv [expr {[lindex $levels end 2] - [lindex $levels 0 2]}]
set ratio [expr {$hand_mv / $simulated_mv}]
sim::say $script "strap drop by hand [study::fixed $hand_mv 2] mV, simulated [study::fixed $simulated_mv 2] mV"
if {$ratio < 0.8 || $ratio > 1.25} {
    error "source_line.tcl: the hand strap drop [study::fixed $hand_mv 2] mV is [study::fixed $ratio 3] of the simulated [study::fixed $simulated_mv 2] mV, outside 0.8 to 1.25"
}
set hand_rows [list [list ff_cold [study::fixed [dict get $option strap_sheet] 3] [study::fixed $pitch 2] \
    [dict get $option strap_width] [study::fixed $segment 3] [llength $counts] $on [study::fixed $mean_ua 1] \
    [study::fixed $hand_mv 2] [study::fixed $simulated_mv 2] [study::fixed $ratio 3]]]

# Driver width at every corner, one operation of the compute pattern
set items {}
foreach width $widths {
    lassign [dict get $sizes sl] wp lp pstack wn ln nstack pfingers nfingers
    set trial [dict merge $sizes [list sl [list $wp $lp $pstack $width $ln $nstack $pfingers \
        [expr {max(2, round($width * $nfingers / $wn))}]]]]
    foreach corner $corners {
        lappend items [list [file join $folder width w$width [dict get $corner name]] $corner $trial 0 1]
    }
}
sim::say $script "SL driver widths, [llength $items] operations"
set width_results [operation::run_many $items $jobs $script]

# Crossings at the chosen sizes
set crossings [list [sim::corner ss_cold] [sim::corner ff_hot_low]]
set items {}
foreach corner $crossings {
    lappend items [list [file join $folder crossing [dict get $corner name]] $corner $sizes 0 1]
}
sim::say $script "the crossings at the chosen sizes"
set crossing_results [operation::run_many $items $jobs $script]

# Restore of the SL at every corner
set runs {}
foreach corner $corners {
    lappend runs [list [file join $folder restore [dict get $corner name]] restore \
        [restore_deck $corner $stacks $sizes $sl_ff] {start_mv restore_ps} 1]
}
sim::say $script "SL restore at [llength $corners] corners"
set restore_results [sim::run_many $runs $jobs $script]

# Tables of the driver width
set chosen_wn [lindex [dict get $sizes sl] 3]
set width_rows {}
set chosen_rows {}
set index 0
foreach width $widths {
    set worst_sl {}
    set worst_peak {}
    set worst_margin {}
    set latest {}
    foreach corner $corners {
        set result [lindex $width_results $index]
        incr index
        set name [dict get $corner name]
        lassign [dict get $result sl_rwl_worst] sl_mv
        lassign [dict get $result sl_peak_worst] peak_mv
        lassign [dict get $result worst] margin case inverter
        lassign [dict get $result latest] late late_case output
        lappend worst_sl [list $name sl $sl_mv]
        lappend worst_peak [list $name peak $peak_mv]
        lappend worst_margin [list $name "$case $inverter" $margin]
        lappend latest [list $name "$late_case $output" $late]
        if {$width == $chosen_wn} {
            lassign [column::sl_difference [dict get $result sl_peak] [dict get $sizes pairs]] difference column
            lappend chosen_rows [list $name [study::fixed $sl_mv 1] [study::verdict $sl_mv 120 max] \
                [study::fixed $peak_mv 1] "[study::fixed $difference 1] (data [lindex $column 1])" \
                "[study::fixed $margin 0] ($case, $inverter)" \
                [study::verdict $margin 80 min] "[study::fixed $late 3] ($late_case, $output)" \
                [study::verdict $late 2.0 max]]
        }
    }
    lassign [reduce::extreme source_line $worst_sl 0 greatest] sl_mv sl_corner
    lassign [reduce::extreme source_line $worst_peak 0 greatest] peak_mv peak_corner
    lassign [reduce::margin $worst_margin] margin margin_corner label
    lassign [reduce::window $latest 0] late late_corner late_label
    set tag [expr {$width == $chosen_wn ? "$width (chosen)" : $width}]
    lappend width_rows [list $tag "[study::fixed $sl_mv 1] ($sl_corner)" \
        "[study::fixed $peak_mv 1] ($peak_corner)" "[study::fixed $margin 0] ($margin_corner, [join $label {, }])" \
        "[study::fixed $late 3] ($late_corner)"]
}
if {[llength $chosen_rows] != [llength $corners]} {
    error "source_line.tcl: the chosen driver width $chosen_wn um is not among the widths run"
}

# Restore table
set restore_rows {}
foreach corner $corners values $restore_results {
    if {abs([dict get $values start_mv]) > 5} {
        error "source_line.tcl: the SL at [dict get $corner name] starts at [dict get $values start_mv] mV, not ground"
    }
    lappend restore_rows [list [dict get $corner name] [study::fixed [dict get $values restore_ps] 0]]
}

# Parts of the document
lassign [dict get $sizes sl] wp lp pstack wn ln nstack pfingers nfingers
set ends [llength [column::driver_ends $sizes]]
set part "$written\n\n"
append part "Each operation is the compute pattern on a 16-column tile with every data column full (cases 00, 01 and 10 in columns 0 to 2 and 11 in the other 13), the drivers and strap of the chosen placement, and SL_SEL rising one clock ([dict get $sizes clock_ns] ns) before RWL_IN. The SL figure is the highest SL along the strap at the RWL's 50% rise, and the bounce is the highest SL during the read. The nfet width W is the total over the pair's drivers, so each of the $ends drivers at the strap's ends has W/$ends at L = $ln um.\n\n"
append part [sim::table {"nfet W (um)" "SL at the RWL 50% rise (mV)" "SL bounce (mV)" "Worst margin (mV)" "Latest output (ns)"} $width_rows]
append part "\n\nAt the chosen width of $wn um, at every corner:\n\n"
append part [sim::table {Corner "SL at the RWL 50% rise (mV)" "Against 120 mV" "SL bounce (mV)" "Data to replica, at the peaks (mV)" "Worst margin (mV)" "Against 80 mV" "Latest output (ns)" "Against 2.0 ns"} $chosen_rows]
append part "\n\nThe pfet of $wp/$lp um (in total) restores the SL from ground to 90% of VDD at the strap's farthest point from a driver, from SL_SEL's 50% fall, in:\n\n"
append part [sim::table {Corner "SL restore to 90% (ps)"} $restore_rows]
sim::write_part $document sl_driver $part

set part "$written\n\n"
append part "Each run is a DC operating point at ff_cold with the RWLs of the selected rows and every RBL at VDD, as at the start of a read, in the worst pattern (both rows store ones in all 16 data columns, and 4 of the 8 replica columns store ones, so 40 stacks are on). The SL driver is the chosen $wn um nfet in total. The segment is the strap's resistance over one column pitch of [study::fixed $pitch 2] um at [dict get $sizes strap_sheet] ohm per square. The replica's SL is the mean over its columns storing ones, and the difference is the largest distance of a data column's SL from it.\n\n"
append part [sim::table {Placement Strap "Segment (ohm)" "SL at the driver (mV)" "Highest SL (mV)" "Replica SL (mV)" "Largest data to replica difference (mV)" "Against 10 mV"} $strap_rows]
sim::write_part $document sl_strap $part

set part "$written\n\n"
append part "The drop along a Metal4 strap of 1.0 um from the first column to the last, with the drivers at the left end and the worst pattern at ff_cold (the first row of the strap table). By hand, each segment's resistance (sheet resistance times pitch over width) carries the current of every column beyond it, with each stack at the run's mean stack current, so the comparison checks the strap's resistance and the path of its current, and not the stack model. The script stops if the ratio leaves 0.8 to 1.25.\n\n"
append part [sim::table {Corner "Sheet (ohm/sq)" "Pitch (um)" "Width (um)" "Segment (ohm)" Columns "Stacks on" "Mean stack (uA)" "Hand (mV)" "Simulated (mV)" "Hand / simulated"} $hand_rows]
sim::write_part $document sl_hand $part
set crossing_rows {}
foreach corner $crossings result $crossing_results {
    lassign [dict get $result sl_rwl_worst] sl_mv
    lassign [dict get $result sl_peak_worst] peak_mv
    lassign [dict get $result worst] margin case inverter
    lassign [dict get $result latest] late late_case output
    lappend crossing_rows [list [dict get $corner name] \
        "[dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C" \
        [study::fixed $sl_mv 1] [study::fixed $peak_mv 1] \
        "[study::fixed $margin 0] ($case, $inverter)" [study::verdict $margin 80 min] \
        "[study::fixed $late 3] ($late_case, $output)" [study::verdict $late 2.0 max]]
}
set part "$written\n\n"
append part [sim::table {Crossing Condition "SL at the RWL 50% rise (mV)" "SL bounce (mV)" "Worst margin (mV)" "Against 80 mV" "Latest output (ns)" "Against 2.0 ns"} $crossing_rows]
sim::write_part $document sl_operation $part
sim::say $script "wrote the parts sl_driver, sl_strap, sl_hand and sl_operation of doc/sizing.md"
