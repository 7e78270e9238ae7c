# Precharge restore of the data and replica RBLs of the sizing study

source [file join [file dirname [file normalize [info script]]] lib study.tcl]
set script precharge
set folder [file join $study_root build sizing precharge]
set document [file join $study_root doc sizing.md]
set sizes [column::defaults]

# Deck of the restore of both RBLs at one corner
# Both RBLs start at 0 V, as after case 11, with every RWL low, and PRE_N
# falls at 100 ps. The data RBL carries its rows' idle stacks, the capacitor
# and the sense pair, and the replica RBL the idle stacks of its columns, half
# storing ones and half zeros as in column::tile, their load capacitors and
# the detector with the DONE_N buffer and the DONE driver behind it.
proc restore_deck {corner stacks periphery sizes} {
    set vdd [dict get $corner vdd]
    set half [format %.4g [expr {$vdd / 2.0}]]
    set ninety [format %.4g [expr {0.9 * $vdd}]]
    set full [format %.4g [expr {0.99 * $vdd}]]
    set rows [dict get $sizes rows]
    set pre_w [dict get $sizes pre_w]
    set pre_l [dict get $sizes pre_l]
    set cap_w [dict get $sizes cap_w]
    set cap_l [dict get $sizes cap_l]
    set lines [list "Precharge restore of the data and replica RBLs at [dict get $corner name]" \
        [sim::header $corner] {*}$stacks $periphery \
        "vdd vdd 0 dc {vsupply}" "vss vss 0 dc 0" "vone one 0 dc {vsupply}" \
        "vpre pre_n 0 pwl(0 {vsupply} 100p {vsupply} 120p 0)"]

    # Data RBL
    for {set r 0} {$r < $rows} {incr r} {
        lappend lines "xd_$r rbl vss one one vss data_stack"
    }
    lappend lines \
        "xpre rbl pre_n vdd vdd sg13_lv_pmos w=${pre_w}u l=${pre_l}u ng=1" \
        "xcap vss rbl vss vss sg13_lv_nmos w=${cap_w}u l=${cap_l}u ng=1" \
        "xsense rbl or nor and nand vdd vss sense_pair"

    # Replica RBL with every RWL low and every SL at VDD
    lappend lines {*}[column::replica_rbl $sizes [lrepeat $rows vss] [lrepeat $rows one]]

    # Restore from 0 V to 90% and 99% of VDD
    lappend lines ".ic v(rbl)=0 v(rbl_rep)=0" .control "tran 2p 6n" \
        "meas tran data_start find v(rbl) at=0" \
        "meas tran replica_start find v(rbl_rep) at=0" \
        "meas tran t_precharge when v(pre_n)=$half fall=1" \
        "meas tran t_data when v(rbl)=$ninety rise=1" \
        "meas tran t_replica when v(rbl_rep)=$ninety rise=1" \
        "meas tran t_data_99 when v(rbl)=$full rise=1" \
        "meas tran t_replica_99 when v(rbl_rep)=$full rise=1" \
        "let data_start_mv = data_start * 1000" \
        "let replica_start_mv = replica_start * 1000" \
        "let data_ps = (t_data - t_precharge) * 1e12" \
        "let replica_ps = (t_replica - t_precharge) * 1e12" \
        "let data_99_ps = (t_data_99 - t_precharge) * 1e12" \
        "let replica_99_ps = (t_replica_99 - t_precharge) * 1e12" \
        "print data_start_mv replica_start_mv data_ps replica_ps data_99_ps replica_99_ps" \
        .endc .end
    return [join $lines \n]
}

# Deck of the second calculation of the data RBL's restore at one corner
# The data RBL is held by a source, with PRE_N low, and a DC sweep gives the
# pfet's net charging current at points from 0 V to 90% of VDD. An AC run at
# VDD/2 gives the RBL's capacitance with the pfet on.
proc hand_deck {corner stacks periphery sizes points} {
    set vdd [dict get $corner vdd]
    set half [format %.4g [expr {$vdd / 2.0}]]
    set lines [list "Precharge current and RBL capacitance at [dict get $corner name]" \
        [sim::header $corner] {*}$stacks $periphery \
        "vdd vdd 0 dc {vsupply}" "vss vss 0 dc 0" "vone one 0 dc {vsupply}" \
        "vpre pre_n 0 dc 0" "vrbl rbl 0 dc 0 ac 1"]
    for {set r 0} {$r < [dict get $sizes rows]} {incr r} {
        lappend lines "xd_$r rbl vss one one vss data_stack"
    }
    lappend lines \
        "xpre rbl pre_n vdd vdd sg13_lv_pmos w=[dict get $sizes pre_w]u l=[dict get $sizes pre_l]u ng=1" \
        "xcap vss rbl vss vss sg13_lv_nmos w=[dict get $sizes cap_w]u l=[dict get $sizes cap_l]u ng=1" \
        "xsense rbl or nor and nand vdd vss sense_pair" \
        .control "dc vrbl 0 [format %.4g [expr {0.9 * $vdd}]] [format %.4g [expr {0.9 * $vdd / ($points - 1)}]]"
    for {set k 0} {$k < $points} {incr k} {
        set level [format %.4g [expr {0.9 * $vdd * $k / ($points - 1)}]]
        lappend lines "meas dc i_$k find i(vrbl) at=$level"
    }
    set names {}
    for {set k 0} {$k < $points} {incr k} {
        lappend lines "let current_ua_$k = i_$k * 1e6"
        lappend names current_ua_$k
    }
    lappend lines "print [join $names]" \
        "alter vrbl dc=$half" "ac lin 1 1e6 1e6" \
        "let rbl_ff = -imag(i(vrbl)) / (2 * pi * 1e6) * 1e15" \
        "print rbl_ff" .endc .end
    return [join $lines \n]
}

# Restore times of one run, checked
# Returns {data_90 replica_90 data_99 replica_99} in ps.
proc restore_times {name values} {
    foreach side {data replica} {
        set start [dict get $values ${side}_start_mv]
        if {abs($start) > 1} {
            error "precharge.tcl: the $side RBL at $name starts from $start mV, not 0 V"
        }
    }
    set times {}
    foreach key {data_ps replica_ps data_99_ps replica_99_ps} {
        set time [dict get $values $key]
        if {$time <= 0} {
            error "precharge.tcl: $key at $name is $time ps, before PRE_N falls"
        }
        lappend times $time
    }
    return $times
}

# Every locked corner at the chosen widths, then other widths at ss_hot
set provenance [sim::provenance]
set corners [sim::corners]
set trial_widths {1.0 3.0 4.0}
set runs {}
foreach corner $corners {
    set trial $sizes
    lappend runs [list [file join $folder [dict get $corner name]] restore \
        [restore_deck $corner [operation::stacks $trial] [column::periphery $trial] $trial] \
        {data_start_mv replica_start_mv data_ps replica_ps data_99_ps replica_99_ps} 1]
}
foreach width $trial_widths {
    set trial [dict merge $sizes [list pre_w $width]]
    lappend runs [list [file join $folder ss_hot_w$width] restore \
        [restore_deck [sim::corner ss_hot] [operation::stacks $trial] [column::periphery $trial] $trial] \
        {data_start_mv replica_start_mv data_ps replica_ps data_99_ps replica_99_ps} 1]
}
set hand_points 19
set hand_corner [sim::corner tt]
set hand_required rbl_ff
for {set k 0} {$k < $hand_points} {incr k} {
    lappend hand_required current_ua_$k
}
lappend runs [list [file join $folder hand_tt] hand \
    [hand_deck $hand_corner [operation::stacks $sizes] [column::periphery $sizes] $sizes $hand_points] \
    $hand_required 1]
sim::say $script "restore of both RBLs at [llength $corners] corners and [llength $trial_widths] more widths at ss_hot, and the DC currents at tt"
set all [sim::run_many $runs [study::jobs] $script]
set hand_values [lindex $all end]
set all [lrange $all 0 end-1]

# The restore has two clocks before the next read: its own phase, and the
# SL-low phase of the next operation, during which precharge is still applied
set clock_ps 1000
set rows {}
set worst_99 {}
foreach corner $corners values [lrange $all 0 [llength $corners]-1] {
    set name [dict get $corner name]
    lassign [restore_times $name $values] data replica data_99 replica_99
    lappend worst_99 [list $name data $data_99] [list $name replica $replica_99]
    lappend rows [list $name [format %.0f $data] [format %.0f $data_99] \
        [format %.0f $replica] [format %.0f $replica_99]]
    sim::say $script "$name: data [format %.0f $data] / [format %.0f $data_99] ps, replica [format %.0f $replica] / [format %.0f $replica_99] ps"
}
set corner_table [sim::table {Corner "Data RBL to 90% (ps)" "Data RBL to 99% (ps)" "Replica RBL to 90% (ps)" "Replica RBL to 99% (ps)"} $rows]
lassign [lindex [lsort -real -decreasing -index 2 $worst_99] 0] slow_corner slow_side slow_ps

set rows {}
foreach width [lsort -real [concat [dict get $sizes pre_w] $trial_widths]] {
    if {$width == [dict get $sizes pre_w]} {
        set values [lindex $all [lsearch -exact [lmap corner $corners {dict get $corner name}] ss_hot]]
        set label "$width (chosen)"
    } else {
        set values [lindex $all [expr {[llength $corners] + [lsearch -exact $trial_widths $width]}]]
        set label $width
    }
    lassign [restore_times ss_hot $values] data replica data_99 replica_99
    lappend rows [list $label [format %.0f $data] [format %.0f $data_99] [format %.0f $replica] [format %.0f $replica_99]]
}
set width_table [sim::table {"Data pfet W (um), replica 8 x W" "Data RBL to 90% (ps)" "Data RBL to 99% (ps)" "Replica RBL to 90% (ps)" "Replica RBL to 99% (ps)"} $rows]

# Second calculation of the data RBL's restore to 90% at tt
set hand_currents {}
for {set k 0} {$k < $hand_points} {incr k} {
    lappend hand_currents [dict get $hand_values current_ua_$k]
}
set hand_ps [sim::charge_time_ps $hand_currents [dict get $hand_values rbl_ff] \
    [expr {0.9 * [dict get $hand_corner vdd] / ($hand_points - 1)}]]
lassign [restore_times tt [lindex $all [lsearch -exact [lmap corner $corners {dict get $corner name}] tt]]] simulated_ps
set ratio [expr {$hand_ps / $simulated_ps}]
sim::say $script "restore to 90% at tt: from the DC currents [format %.0f $hand_ps] ps, simulated [format %.0f $simulated_ps] ps, ratio [format %.2f $ratio]"
if {$ratio < 0.8 || $ratio > 1.25} {
    error "precharge.tcl: the restore from the DC currents ([format %.0f $hand_ps] ps) and the transient ([format %.0f $simulated_ps] ps) disagree by more than 0.8 to 1.25"
}
set hand_table [sim::table {Corner "C at VDD/2 with the pfet on (fF)" "Pfet current at 0 V (uA)" "Pfet current at 90% (uA)" "From the DC currents (ps)" "Transient (ps)" "Ratio"} \
    [list [list tt [format %.2f [dict get $hand_values rbl_ff]] \
        [format %.0f [dict get $hand_values current_ua_0]] \
        [format %.1f [dict get $hand_values current_ua_[expr {$hand_points - 1}]]] \
        [format %.0f $hand_ps] [format %.0f $simulated_ps] [format %.2f $ratio]]]]

set replica_w [expr {[dict get $sizes pre_w] * 2 * [dict get $sizes pairs]}]
sim::write_part $document precharge [join [list \
    "Written by sizing/precharge.tcl on $provenance." "" \
    "Each time runs from the 50% fall of PRE_N to the RBL's 90% and 99% of VDD, from 0 V as after case 11, with every RWL low. The data RBL carries [dict get $sizes rows] idle stacks, the [dict get $sizes cap_w]/[dict get $sizes cap_l] um capacitor and the sense pair behind a [dict get $sizes pre_w]/[dict get $sizes pre_l] um pfet. The replica RBL carries [expr {2 * [dict get $sizes pairs]}] columns of idle stacks, each with its [dict get $sizes replica_load_w]/[dict get $sizes replica_load_l] um sg13_lv_[dict get $sizes replica_load_type]mos capacitor, and the detector behind a $replica_w/[dict get $sizes pre_l] um pfet." "" \
    $corner_table "" \
    "The precharge is applied through the restore phase and the SL-low phase of the next operation, two clocks of [expr {$clock_ps / 1000.0}] ns. The slowest restore to 99% of VDD is the $slow_side RBL at $slow_corner, [format %.0f $slow_ps] ps, which [study::verdict $slow_ps [expr {2 * $clock_ps}] max] the two clocks. At ss_hot, other pfet widths give:" "" \
    $width_table "" \
    "A second calculation of the data RBL's restore to 90% at tt: the RBL held by a source with PRE_N low, a DC sweep of the pfet's net current at $hand_points points from 0 V to 90% of VDD, and t as the sum of C dV / I over the steps, with C from an AC run at VDD/2. The script stops if the ratio leaves 0.8 to 1.25." "" \
    $hand_table] \n]
sim::say $script "wrote the part precharge of doc/sizing.md"
