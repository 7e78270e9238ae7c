# Precharge restore of the data and replica RBLs of the sizing study

set here [file dirname [file normalize [info script]]]
source [file join $here lib sim.tcl]
source [file join $here lib column.tcl]
source [file join $here lib operation.tcl]

set script precharge
set root [file dirname $here]
set folder [file join $root build sizing precharge]
set document [file join $root doc sizing.md]
set sizes [column::defaults]

# Deck of the restore of both RBLs at one corner
# Both RBLs start at 0 V, as after case 11, with every RWL low, and PRE_N
# falls at 100 ps. The data RBL carries its rows' idle stacks, the capacitor
# and the sense pair, and the replica RBL the idle stacks of its columns, half
# storing ones and half zeros as in column::tile, its capacitor and the
# detector with the DONE_N buffer behind it.
proc restore_deck {corner stacks periphery sizes} {
    set vdd [dict get $corner vdd]
    set half [format %.4g [expr {$vdd / 2.0}]]
    set ninety [format %.4g [expr {0.9 * $vdd}]]
    set rows [dict get $sizes rows]
    set pairs [dict get $sizes pairs]
    set replica_columns [expr {2 * $pairs}]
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

    # Replica RBL
    for {set c 0} {$c < $replica_columns} {incr c} {
        set q [expr {$c < $pairs ? "one" : "vss"}]
        for {set r 0} {$r < $rows} {incr r} {
            lappend lines "xr${c}_$r rbl_rep vss one $q vss replica_stack"
        }
    }
    lappend lines \
        "xpre_rep rbl_rep pre_n vdd vdd sg13_lv_pmos w=[expr {$pre_w * $replica_columns}]u l=${pre_l}u ng=1" \
        "xcap_rep vss rbl_rep vss vss sg13_lv_nmos w=[column::replica_capacitor_width $sizes]u l=${cap_l}u ng=1" \
        "xdetector rbl_rep done vdd vss inv_detector" \
        "xdone_n done done_n vdd vss inv_done"

    # Restore from 0 V to 90% of VDD
    lappend lines ".ic v(rbl)=0 v(rbl_rep)=0" .control "tran 2p 4n" \
        "meas tran data_start find v(rbl) at=0" \
        "meas tran replica_start find v(rbl_rep) at=0" \
        "meas tran t_precharge when v(pre_n)=$half fall=1" \
        "meas tran t_data when v(rbl)=$ninety rise=1" \
        "meas tran t_replica when v(rbl_rep)=$ninety rise=1" \
        "let data_start_mv = data_start * 1000" \
        "let replica_start_mv = replica_start * 1000" \
        "let data_ps = (t_data - t_precharge) * 1e12" \
        "let replica_ps = (t_replica - t_precharge) * 1e12" \
        "print data_start_mv replica_start_mv data_ps replica_ps" \
        .endc .end
    return [join $lines \n]
}

# Stacks and periphery
set provenance [sim::provenance]
set stacks [operation::stacks $sizes]
set periphery [column::periphery $sizes]

# Restore at each corner
set corners [sim::corners]
set runs {}
foreach corner $corners {
    lappend runs [list [file join $folder [dict get $corner name]] restore \
        [restore_deck $corner $stacks $periphery $sizes] \
        {data_start_mv replica_start_mv data_ps replica_ps} 1]
}
sim::say $script "restore of both RBLs at [llength $corners] corners"
set results {}
foreach corner $corners values [sim::run_many $runs [study::jobs] $script] {
    set name [dict get $corner name]
    foreach side {data replica} {
        set start [dict get $values ${side}_start_mv]
        if {abs($start) > 1} {
            error "precharge.tcl: the $side RBL at $name starts from $start mV, not 0 V"
        }
        set time [dict get $values ${side}_ps]
        if {$time <= 0} {
            error "precharge.tcl: the $side RBL at $name reaches 90% of VDD before PRE_N falls ($time ps)"
        }
    }
    lappend results [list $name [dict get $values data_ps] [dict get $values replica_ps]]
}

# Slowest corner of each RBL
set slowest {}
foreach side {data replica} index {1 2} {
    set worst [lindex [lsort -real -decreasing -index $index $results] 0]
    dict set slowest $side [list [lindex $worst 0] [lindex $worst $index]]
}
set rows {}
foreach result $results {
    lassign $result name data replica
    set row [list $name]
    foreach side {data replica} value [list $data $replica] {
        set cell [format %.0f $value]
        if {[lindex [dict get $slowest $side] 0] eq $name} {
            set cell "**$cell** (slowest)"
        }
        lappend row $cell
    }
    lappend rows $row
    sim::say $script "$name: data [format %.0f $data] ps, replica [format %.0f $replica] ps"
}

# Table of the document
lassign [dict get $slowest data] data_corner data_ps
lassign [dict get $slowest replica] replica_corner replica_ps
set replica_w [expr {[dict get $sizes pre_w] * 2 * [dict get $sizes pairs]}]
sim::write_part $document precharge [join [list \
    "The restore phase is one controller clock (1 ns at tt). Each time runs from the 50% fall of PRE_N to the RBL's 90% of VDD, from 0 V as after case 11, with every RWL low. The data RBL carries [dict get $sizes rows] idle stacks, the [dict get $sizes cap_w]/[dict get $sizes cap_l] um capacitor and the sense pair behind a [dict get $sizes pre_w]/[dict get $sizes pre_l] um pfet; the replica RBL carries [expr {2 * [dict get $sizes pairs]}] columns of idle stacks, the [column::replica_capacitor_width $sizes]/[dict get $sizes cap_l] um capacitor of `column::tile` and the detector behind a $replica_w/[dict get $sizes pre_l] um pfet. The slowest corner is $data_corner for the data RBL ([format %.0f $data_ps] ps) and $replica_corner for the replica RBL ([format %.0f $replica_ps] ps)." \
    "" "Written by sizing/precharge.tcl on $provenance." "" \
    [sim::table {Corner "Data RBL (ps)" "Replica RBL (ps)"} $rows]] \n]
sim::say $script "wrote the part precharge of doc/sizing.md"
