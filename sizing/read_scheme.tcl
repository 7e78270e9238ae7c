# Read scheme study

source [file join [file dirname [file normalize [info script]]] lib study.tcl]
set script read_scheme
set folder [file join $study_root build sizing read_scheme]
set document [file join $study_root doc sizing.md]
set provenance [sim::provenance]
set sizes [column::defaults]
set jobs [study::jobs]
set corners [sim::corners]
set crossings [list [sim::corner ss_cold] [sim::corner ff_hot_low]]
set written "Written by `sizing/read_scheme.tcl` on $provenance."

# Run one scheme at each of a list of corners
proc run_corners {tag corners sizes} {
    global folder jobs script
    set items {}
    foreach corner $corners {
        lappend items [list [file join $folder $tag [dict get $corner name]] $corner $sizes 0 1]
    }
    sim::say $script "running $tag at [llength $corners] corners"
    return [operation::run_many $items $jobs $script]
}

# Centre case 01 between the trips at tt by bisection, one size per scheme
# Each search is {tag key low high sense}. Case 01 freezes higher as the size
# grows (rising) or as it shrinks (falling). The schemes' steps run side by
# side. Returns a dict of each tag's centred size.
proc centre {searches steps} {
    global folder script sizes
    set corner [sim::corner tt]
    set bounds {}
    foreach search $searches {
        lassign $search tag key low high sense
        dict set bounds $tag [list $low $high]
    }
    for {set step 1} {$step <= $steps} {incr step} {
        set items {}
        foreach search $searches {
            lassign $search tag key
            lassign [dict get $bounds $tag] low high
            set middle [format %.4f [expr {($low + $high) / 2.0}]]
            lappend items [list [file join $folder $tag centre$step] $corner \
                [dict merge $sizes [list scheme $tag $key $middle]] 0 1]
        }
        set results [operation::run_many $items [llength $items] $script]
        foreach search $searches item $items result $results {
            lassign $search tag key low high sense
            lassign [dict get $bounds $tag] low high
            set middle [dict get [lindex $item 2] $key]
            set values [dict get $result values]
            set level [dict get $values level_1]
            set target [expr {([dict get $values trip_high_1] + [dict get $values trip_low_1]) / 2}]
            sim::say $script "$tag centring at tt, step $step of $steps: $key $middle, case 01 at [format %.3f $level] V against [format %.3f $target] V"
            if {($level < $target) == ($sense eq "rising")} {
                set low $middle
            } else {
                set high $middle
            }
            dict set bounds $tag [list $low $high]
        }
    }
    set centred {}
    dict for {tag bound} $bounds {
        lassign $bound low high
        dict set centred $tag [format %.4f [expr {($low + $high) / 2.0}]]
    }
    return $centred
}

# Replica-timed scheme at every corner and crossing
set replica [run_corners replica [concat $corners $crossings] $sizes]
set replica_locked [lrange $replica 0 [llength $corners]-1]
set replica_crossings [lrange $replica [llength $corners] end]

# Fixed-time and ratioed schemes, centred at tt and run at every corner
set centred [centre {{fixed fixed_ns 0.3 2.0 falling} {ratioed ratioed_w 0.15 2.0 rising}} 7]
set fixed_ns [dict get $centred fixed]
set ratioed_w [dict get $centred ratioed]
set fixed [run_corners fixed $corners [dict merge $sizes [list scheme fixed fixed_ns $fixed_ns]]]
set ratioed [run_corners ratioed $corners [dict merge $sizes [list scheme ratioed ratioed_w $ratioed_w]]]

# Sizes of the read path
set rows {}
foreach {name role} {
    high "high-trip inverter, RBL to NOR's driver"
    out "output inverters of OR, NOR and AND"
    low "low-trip inverter, RBL to the fast stage"
    fast "low-trip stage after the low-trip inverter, driving NAND"
    detector "detector inverter on the replica RBL, driving the DONE_N buffer"
    done "DONE_N buffer to the 16 RWL drivers and the DONE driver"
    done_driver "DONE driver from DONE_N to the DONE port, outside the loop"
    rwl "RWL inverter of each RWL driver"
} {
    lassign [dict get $sizes $name] wp lp pstack wn ln nstack pfingers nfingers
    set p "${wp}/${lp}"
    set n "${wn}/${ln}"
    if {$pstack > 1} {append p " x $pstack in series"}
    if {$nstack > 1} {append n " x $nstack in series"}
    if {$pfingers > 1} {append p " in $pfingers fingers"}
    if {$nfingers > 1} {append n " in $nfingers fingers"}
    lappend rows [list $name $role $p $n]
}
lappend rows [list nand "NAND of RWL_IN and DONE_N in each RWL driver" \
    "[dict get $sizes nand_wp]/0.13 x 2 in parallel" "[dict get $sizes nand_wn]/0.13 x 2 in series"]
set size_table [sim::table {Stage Role "pfet W/L (um)" "nfet W/L (um)"} $rows]
set replica_columns [expr {2 * [dict get $sizes pairs]}]
set load_type [dict get $sizes replica_load_type]
set load_rail [dict get {n VSS p VDD} $load_type]
set part "$written\n\n$size_table\n\n"
append part "Each data RBL carries a precharge pfet of [dict get $sizes pre_w]/[dict get $sizes pre_l] um and a load capacitor, an sg13_lv_nmos of [dict get $sizes cap_w]/[dict get $sizes cap_l] um with its gate on the RBL and its drain, source and body on VSS. "
append part "The replica RBL joins [dict get $sizes pairs] replica columns storing ones and [dict get $sizes pairs] storing zeros, with a precharge pfet of [expr {[dict get $sizes pre_w] * $replica_columns}]/[dict get $sizes pre_l] um. Each replica column loads it with a capacitor of its own, an sg13_lv_${load_type}mos of [dict get $sizes replica_load_w]/[dict get $sizes replica_load_l] um with its gate on the replica RBL and its drain, source and body on $load_rail, at the size of the tile's placement. "
append part "DONE drives one input of [dict get $sizes load_cell] and [dict get $sizes done_wire_ff] fF of wire, and each sense output one input and [dict get $sizes output_wire_ff] fF, the loads of the compute benches."
sim::write_part $document sizes $part

# Frozen levels of the replica-timed scheme
set rows {}
foreach result $replica_locked corner $corners {
    set values [dict get $result values]
    lassign [dict get $result worst] worst case inverter
    lappend rows [list [dict get $corner name] \
        [study::fixed [expr {1000 * [dict get $values trip_high_1]}] 0] \
        [study::fixed [expr {1000 * [dict get $values trip_low_1]}] 0] \
        [study::fixed [expr {1000 * [dict get $values trip_detector]}] 0] \
        [study::fixed [expr {1000 * [dict get $values level_0]}] 0] \
        [study::fixed [expr {1000 * [dict get $values level_1]}] 0] \
        [study::fixed [expr {1000 * [dict get $values level_3]}] 0] \
        [study::fixed [dict get $result overshoot_mv] 0] \
        [study::fixed [dict get $result loop_ps] 0] \
        "[study::fixed $worst 0] ($case, $inverter)"]
}
set table [sim::table {Corner "High trip (mV)" "Low trip (mV)" "Detector trip (mV)" "Case 00 (mV)" "Case 01 (mV)" "Case 11 (mV)" "Replica overshoot (mV)" "Loop delay (ps)" "Worst margin (mV)"} $rows]
set worst_all [reduce::margin [lmap result $replica_locked corner $corners {
    lassign [dict get $result worst] worst case inverter
    list [dict get $corner name] "$case $inverter" $worst
}]]
set part "$written\n\n$table\n\n"
append part "The levels are the RBLs 10 ps before the end of the 3.2 ns transient, long after the RWLs are off. Each trip is the switching threshold of the column's own inverter, from a DC sweep of its RBL through a switch after the transient. The overshoot is the replica RBL's fall past the detector's trip, and the loop delay runs from the replica's crossing of that trip to the RWL's 50% fall. "
lassign $worst_all worst corner_name label
append part "The worst signed margin over the [llength $corners] locked corners is [study::fixed $worst 0] mV at $corner_name (case [lindex $label 0], [lindex $label 1] trip), which [study::verdict $worst 80 min] the 80 mV of the sense-margin row in this study."
sim::write_part $document scheme_replica $part

# Timing of the replica-timed scheme
set rows {}
foreach result $replica_locked corner $corners {
    set values [dict get $result values]
    lassign [dict get $result latest] latest case output
    lappend rows [list [dict get $corner name] \
        [study::fixed [expr {1e9 * ([dict get $values t_rwl_fall] - [dict get $values t_rwl_rise])}] 3] \
        "[study::fixed $latest 3] ($case, $output)" [study::verdict $latest 2.0 max]]
}
set table [sim::table {Corner "RWL 50% to RWL off (ns)" "Latest correct output (ns)" "Against 2.0 ns"} $rows]
set ss_hot [lindex $replica [lsearch -exact [lmap corner $corners {dict get $corner name}] ss_hot]]
set rows {}
foreach case {00 01 10 11} {
    set row [list $case]
    foreach output {OR NOR AND NAND} {
        foreach entry [dict get $ss_hot settle] {
            if {[lindex $entry 0] eq $case && [lindex $entry 1] eq $output} {
                set time [lindex $entry 2]
                if {$time ne "never"} {
                    set time [study::fixed $time 3]
                }
                lappend row $time
            }
        }
    }
    lappend rows $row
}
set ss_table [sim::table {Case "OR (ns)" "NOR (ns)" "AND (ns)" "NAND (ns)"} $rows]
set part "$written\n\n$table\n\nAt ss_hot each output settles, within 10% of VDD of its correct level, this long after the RWL's 50% rise:\n\n$ss_table"
sim::write_part $document scheme_timing $part

# Fixed-time and ratioed schemes beside the replica
set rows {}
foreach corner $corners r $replica_locked f $fixed q $ratioed {
    set row [list [dict get $corner name]]
    foreach result [list $r $f $q] {
        lassign [dict get $result worst] worst case inverter
        lassign [dict get $result latest] latest
        lappend row "[study::fixed $worst 0] ($case, $inverter)" [study::fixed $latest 3]
    }
    lappend rows $row
}
set table [sim::table {Corner "Replica margin (mV)" "Replica latest (ns)" "Fixed margin (mV)" "Fixed latest (ns)" "Ratioed margin (mV)" "Ratioed latest (ns)"} $rows]
set part "$written\n\n$table\n\n"
append part "The fixed-time scheme holds the RWLs on for $fixed_ns ns, and the ratioed scheme keeps a precharge pfet of $ratioed_w/[dict get $sizes ratioed_l] um on through the read with the RWLs on. Each was centred by seven bisection steps so that case 01 lies midway between the trips at tt, and then run at every corner with the same sizes. An output that never became correct is given the time from the RWL's 50% rise to the end of the transient, about 2.8 ns."
sim::write_part $document scheme_compare $part

# Crossings outside the locked corners
set rows {}
foreach result $replica_crossings corner $crossings {
    set values [dict get $result values]
    lassign [dict get $result worst] worst case inverter
    lassign [dict get $result latest] latest output_case output
    lappend rows [list [dict get $corner name] "[dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C" \
        [study::fixed [expr {1000 * [dict get $values trip_high_1]}] 0] \
        [study::fixed [expr {1000 * [dict get $values trip_low_1]}] 0] \
        [study::fixed [expr {1000 * [dict get $values level_1]}] 0] \
        "[study::fixed $worst 0] ($case, $inverter)" [study::verdict $worst 80 min] \
        "[study::fixed $latest 3] ($output_case, $output)" [study::verdict $latest 2.0 max]]
}
set table [sim::table {Crossing Condition "High trip (mV)" "Low trip (mV)" "Case 01 (mV)" "Worst margin (mV)" "Against 80 mV" "Latest output (ns)" "Against 2.0 ns"} $rows]
sim::write_part $document crossings "$written\n\n$table"
sim::say $script "wrote the read scheme tables of $document"
