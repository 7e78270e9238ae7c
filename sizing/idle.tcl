# Idle stress of MN5 in the sizing study

source [file join [file dirname [file normalize [info script]]] lib study.tcl]
source [file join $study_root sizing lib idle.tcl]
set script idle
set folder [file join $study_root build sizing idle]
set document [file join $study_root doc sizing.md]
set sizes [column::defaults]
set rows [dict get $sizes rows]
set bound 50.0

# Today's cell and the remedies
# Each is {name label mn5_w mn6_w rwl_in layout}, with the widths in um, the
# idle level of every RWL_IN (0 or 1 for VDD) and the drawing's parameters.
set variants {
    {today "Today's cell (MN5 and MN6 0.8 um, RWL low)" {} {} 0 {}}
    {mn5_wide "(a) MN5 1.2 um" 1.2 {} 0 {w_mn5 1200}}
    {mn6_narrow "(b) MN6 0.5 um" {} 0.5 0 {w_mn6 500}}
    {both_widths "(c) MN5 1.2 um and MN6 0.5 um" 1.2 0.5 0 {w_mn5 1200 w_mn6 500}}
    {rwl_high "(d) RWL at VDD in idle" {} {} 1 {}}
}

# Tolerances of the operating points
# Tighten the tolerances, because the read node is held by currents of
# picoamperes. With the defaults its level came out up to 1 mV apart from two
# starting points, and with these it agrees to 0.001 mV. An abstol of 1e-15
# failed to converge with RWL high at sf_hot.
proc tolerances {} {
    return ".option abstol=1e-14 vntol=1e-9 reltol=1e-6"
}

# Deck of the idle probe column at one corner
# Every cell is the full extracted bitcell storing a one. The probe column's
# RBL is held by its precharge pfet with PRE_N low, each pair's SL by its SL
# driver with SL_SEL low, and each RWL by its driver with DONE_N high. The
# probe pair, the last one, also carries the cells of its two rows in the
# tile's other columns, whose RBLs are held at VDD. The RWL and SL drivers
# have supplies of their own, so that their share of the leakage is printed.
proc column_deck {corner cell sizes rwl_in} {
    set sizes [dict merge [column::defaults] $sizes]
    set rows [dict get $sizes rows]
    set vdd [dict get $corner vdd]
    set probe_pair [expr {$rows / 2 - 1}]
    set others [expr {[dict get $sizes columns] + 2 * [dict get $sizes pairs] - 1}]
    set lines [list "Idle probe column of $rows rows at [dict get $corner name]" \
        [sim::header $corner] [tolerances] $cell [column::periphery $sizes]]

    # Supplies and the ports driven from outside the tile
    # Each source is {name node level}, with the level 1 for VDD and 0 for ground.
    set sources [list {vdd vdd 1} {vdd_rwl vdd_rwl 1} {vdd_sl vdd_sl 1} {vss vss 0} \
        {vwbl wbl 1} {vwblb wblb 1} {vwwl wwl 0} {vpre pre_n 0} {vsel sl_sel 0} \
        {vdone done_n 1} [list vin rwl_in $rwl_in] {vother rbl_other 1}]
    set supplied {}
    foreach source $sources {
        lassign $source name node level
        lappend lines "$name $node 0 dc [expr {$level ? "{vsupply}" : 0}]"
        if {$level} {
            lappend supplied "i($name)"
        }
    }

    # Precharge, SL drivers and RWL drivers
    lappend lines "xpre rbl pre_n vdd vdd sg13_lv_pmos w=[dict get $sizes pre_w]u l=[dict get $sizes pre_l]u ng=1"
    for {set p 0} {$p < $rows / 2} {incr p} {
        lappend lines "xsl$p sl_sel sl$p vdd_sl vss inv_sl"
    }
    for {set r 0} {$r < $rows} {incr r} {
        lappend lines "xnand$r rwl_in done_n rwl_b$r vdd_rwl vss nand2" \
            "xrwl$r rwl_b$r rwl$r vdd_rwl vss inv_rwl"
    }

    # Probe column, then the probe pair's cells in the other columns
    set cells {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend lines "xp_$r wbl wblb wwl rbl rwl$r sl[expr {$r / 2}] vdd vss bitcell_sl"
        lappend cells xp_$r
    }
    for {set c 1} {$c <= $others} {incr c} {
        foreach r [list [expr {$rows - 2}] [expr {$rows - 1}]] {
            lappend lines "xo${c}_$r wbl wblb wwl rbl_other rwl$r sl$probe_pair vdd vss bitcell_sl"
            lappend cells xo${c}_$r
        }
    }

    # Store a one in every cell
    foreach cell $cells {
        lappend lines ".nodeset v($cell.q)=$vdd v($cell.qb)=0 v($cell.rn)=$vdd"
    }

    # Start the drivers and lines at their idle levels
    # Without these the first Newton iterations fail with RWL high, and the
    # gmin stepping that follows drops the nodesets and leaves every cell
    # at its metastable point.
    set high [expr {$rwl_in ? $vdd : 0}]
    set low [expr {$rwl_in ? 0 : $vdd}]
    lappend lines ".nodeset v(rbl)=$vdd v(rbl_other)=$vdd"
    for {set p 0} {$p < $rows / 2} {incr p} {
        lappend lines ".nodeset v(sl$p)=$vdd"
    }
    for {set r 0} {$r < $rows} {incr r} {
        lappend lines ".nodeset v(rwl$r)=$high v(rwl_b$r)=$low"
    }

    # Operating point and its figures
    lappend lines .control "set numdgt=10" op
    for {set r 0} {$r < $rows} {incr r} {
        lappend lines "let q_mv_$r = v(xp_$r.q) * 1000" \
            "let sl_mv_$r = v(sl[expr {$r / 2}]) * 1000" \
            "let rn_mv_$r = v(xp_$r.rn) * 1000" \
            "print q_mv_$r sl_mv_$r rn_mv_$r"
    }
    for {set c 1} {$c <= $others} {incr c} {
        foreach r [list [expr {$rows - 2}] [expr {$rows - 1}]] {
            lappend lines "let other_q_mv_${c}_$r = v(xo${c}_$r.q) * 1000" "print other_q_mv_${c}_$r"
        }
    }
    lappend lines "let supply_na = -([join $supplied { + }]) * 1e9" \
        "let rwl_drivers_na = -i(vdd_rwl) * 1e9" \
        "let sl_drivers_na = -i(vdd_sl) * 1e9" \
        "print supply_na rwl_drivers_na sl_drivers_na" .endc .end
    return [list [join $lines \n] [llength $cells]]
}

# Figures of the idle probe column
proc column_required {sizes} {
    set sizes [dict merge [column::defaults] $sizes]
    set rows [dict get $sizes rows]
    set others [expr {[dict get $sizes columns] + 2 * [dict get $sizes pairs] - 1}]
    set names {supply_na rwl_drivers_na sl_drivers_na}
    for {set r 0} {$r < $rows} {incr r} {
        lappend names q_mv_$r sl_mv_$r rn_mv_$r
    }
    for {set c 1} {$c <= $others} {incr c} {
        lappend names other_q_mv_${c}_[expr {$rows - 2}] other_q_mv_${c}_[expr {$rows - 1}]
    }
    return $names
}

# Deck of one extracted cell in idle with ideal sources at one corner
proc single_deck {corner cell} {
    set vdd [dict get $corner vdd]
    return [join [list "One idle bitcell with ideal sources at [dict get $corner name]" \
        [sim::header $corner] [tolerances] $cell \
        "vdd vdd 0 dc {vsupply}" "vss vss 0 dc 0" "vhigh high 0 dc {vsupply}" "vlow low 0 dc 0" \
        "xcell high high low high low high vdd vss bitcell_sl" \
        ".nodeset v(xcell.q)=$vdd v(xcell.qb)=0" \
        .control "set numdgt=10" op \
        "let q_mv = v(xcell.q) * 1000" "let rn_mv = v(xcell.rn) * 1000" \
        "print q_mv rn_mv" .endc .end] \n]
}

# One RWL with its driver and the read stacks of every column
# The data columns store ones and the replica columns ones and zeros, with
# every RBL and SL at VDD as in idle.
proc rwl_load {sizes wordline input supply} {
    set sizes [dict merge [column::defaults] $sizes]
    set pairs [dict get $sizes pairs]
    set lines [list "xnand $input done_n rwl_b $supply vss nand2" "xrwl rwl_b $wordline $supply vss inv_rwl"]
    for {set c 0} {$c < [dict get $sizes columns]} {incr c} {
        lappend lines "xd_$c one $wordline one one vss read_stack"
    }
    for {set k 0} {$k < 2 * $pairs} {incr k} {
        lappend lines "xr_$k one $wordline one [expr {$k < $pairs ? "one" : "vss"}] vss read_stack"
    }
    return $lines
}

# Deck of the RWL capacitance at one corner
# The RWL is held by a source at each bias with the driver pulling it up,
# and the AC current of the source at 1 MHz gives the capacitance.
proc capacitance_deck {corner stack sizes biases} {
    set lines [list "RWL capacitance at [dict get $corner name]" \
        [sim::header $corner] $stack [column::periphery $sizes] \
        "vdd vdd 0 dc {vsupply}" "vss vss 0 dc 0" "vone one 0 dc {vsupply}" \
        "vin rwl_in 0 dc {vsupply}" "vdone done_n 0 dc {vsupply}" \
        "vrwl rwl 0 dc 0 ac 1" {*}[rwl_load $sizes rwl rwl_in vdd] .control]
    set names {}
    foreach bias $biases {
        set name rwl_ff_[format %.0f [expr {1000 * $bias}]]
        lappend lines "alter vrwl dc = $bias" "ac lin 1 1e6 1e6" \
            "let $name = -imag(i(vrwl)) / (2 * pi * 1e6) * 1e15" "print $name"
        lappend names $name
    }
    lappend lines .endc .end
    return [list [join $lines \n] $names]
}

# Deck of one RWL rising and falling through its driver at one corner
# RWL_IN rises at 100 ps and falls at 1.1 ns. The driver's own supply gives
# the charge of the rise up to 1.05 ns and of the whole cycle up to 2.1 ns.
proc rise_deck {corner stack sizes} {
    set vdd [dict get $corner vdd]
    return [join [list "RWL rise through its driver at [dict get $corner name]" \
        [sim::header $corner] $stack [column::periphery $sizes] \
        "vdd vdd 0 dc {vsupply}" "vss vss 0 dc 0" "vone one 0 dc {vsupply}" \
        "vdriver driver 0 dc {vsupply}" "vdone done_n 0 dc {vsupply}" \
        "vin rwl_in 0 pwl(0 0 100p 0 120p {vsupply} 1100p {vsupply} 1120p 0)" \
        {*}[rwl_load $sizes rwl rwl_in driver] \
        .control "set numdgt=10" "tran 1p 2.1n" \
        "meas tran rise_charge integ i(vdriver) from=0 to=1.05n" \
        "meas tran cycle_charge integ i(vdriver) from=0 to=2.1n" \
        "meas tran rwl_high find v(rwl) at=1.05n" \
        "meas tran rwl_low find v(rwl) at=2.1n" \
        "let rise_fc = -rise_charge * 1e15" \
        "let cycle_fc = -cycle_charge * 1e15" \
        "let rwl_high_mv = rwl_high * 1000" \
        "let rwl_low_mv = rwl_low * 1000" \
        "print rise_fc cycle_fc rwl_high_mv rwl_low_mv" .endc .end] \n]
}

# Draw the cell with Magic and read its area in um2
proc drawn_area {folder params} {
    set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file exists $magicrc]} {
        error "idle.tcl: the kit's Magic startup file $magicrc is missing"
    }
    file mkdir $folder
    set log [file join $folder build.log]
    if {[catch {exec magic -dnull -noconsole -rcfile $magicrc \
            [file join $::study_root layout build.tcl] bitcell_sl $folder $params \
            </dev/null >$log 2>@1} message]} {
        error "idle.tcl: Magic failed to draw bitcell_sl with '$params', see $log: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return [idle::bbox_area $text]
}

# Cells of today and of the remedies
set provenance [sim::provenance]
set written "Written by sizing/idle.tcl on $provenance."
set extracted [operation::extracted]
set channel [open $extracted]
set extracted_text [read $channel]
close $channel
set cells {}
foreach variant $variants {
    lassign $variant name label mn5_w mn6_w
    dict set cells $name "* bitcell_sl from $extracted, MN5 [expr {$mn5_w eq "" ? "as drawn" : "at $mn5_w um"}], MN6 [expr {$mn6_w eq "" ? "as drawn" : "at $mn6_w um"}]\n[idle::resize $extracted_text $mn5_w $mn6_w]"
}

# Idle column of every variant at every corner
set corners [sim::corners]
set tt [sim::corner tt]
set runs {}
set keys {}
set cell_counts {}
foreach variant $variants {
    lassign $variant name label mn5_w mn6_w rwl_in
    foreach corner $corners {
        lassign [column_deck $corner [dict get $cells $name] $sizes $rwl_in] deck count
        dict set cell_counts $name $count
        lappend runs [list [file join $folder ${name}_[dict get $corner name]] column $deck \
            [column_required $sizes] 1]
        lappend keys [list column $name [dict get $corner name]]
    }
}

# Stack current of each geometry at tt and ss_hot
foreach variant $variants {
    lassign $variant name label mn5_w mn6_w rwl_in
    if {$rwl_in} {
        continue
    }
    set stack [lindex [column::read_stack $extracted read_stack $mn5_w $mn6_w] 0]
    foreach corner [list $tt [sim::corner ss_hot]] {
        lappend runs [list [file join $folder stack_${name}_[dict get $corner name]] stack \
            [column::stack_deck $corner $stack] stack_ua 1]
        lappend keys [list stack $name [dict get $corner name]]
    }
}

# Second calculations at tt
set today_stack [lindex [column::read_stack $extracted read_stack] 0]
set biases {}
for {set k 0} {$k <= 6} {incr k} {
    lappend biases [format %.4g [expr {[dict get $tt vdd] * $k / 6.0}]]
}
lassign [capacitance_deck $tt $today_stack $sizes $biases] deck capacitance_names
lappend runs [list [file join $folder single_tt] single [single_deck $tt [dict get $cells today]] \
        {q_mv rn_mv} 1] \
    [list [file join $folder rwl_capacitance_tt] capacitance $deck $capacitance_names 1] \
    [list [file join $folder rwl_rise_tt] rise [rise_deck $tt $today_stack $sizes] \
        {rise_fc cycle_fc rwl_high_mv rwl_low_mv} 1]
lappend keys single capacitance rise

sim::say $script "[llength $runs] runs: the idle column of [llength $variants] variants at [llength $corners] corners, stack currents, one idle cell, the RWL capacitance and rise"
set results {}
foreach key $keys values [sim::run_many $runs [study::jobs] $script] {
    dict set results $key $values
}

# Worst stress and leakage of each column run
set idle {}
set spread 0
foreach variant $variants {
    lassign $variant name
    set count [dict get $cell_counts $name]
    foreach corner $corners {
        set corner_name [dict get $corner name]
        set values [dict get $results [list column $name $corner_name]]
        set vdd_mv [expr {1000 * [dict get $corner vdd]}]

        # Check that every cell still stores its one
        dict for {key value} $values {
            if {[regexp {^(other_)?q_mv_} $key] && $value < 0.9 * $vdd_mv} {
                error "idle.tcl: $key is $value mV in $name at $corner_name, so a cell lost its one"
            }
        }
        set supply [dict get $values supply_na]
        if {$supply <= 0} {
            error "idle.tcl: $name at $corner_name draws no current from its supplies ($supply nA)"
        }
        lassign [idle::worst $values $rows] vgs row q sl rn

        # Spread of the stress over the probe column's cells
        set least $vgs
        for {set r 0} {$r < $rows} {incr r} {
            set least [expr {min($least, [idle::vgs [dict get $values q_mv_$r] \
                [dict get $values sl_mv_$r] [dict get $values rn_mv_$r]])}]
        }
        set spread [expr {max($spread, $vgs - $least)}]

        set rwl_drivers [dict get $values rwl_drivers_na]
        set drivers [expr {$rwl_drivers + [dict get $values sl_drivers_na]}]
        dict set idle $name $corner_name [dict create vgs $vgs row $row q $q sl $sl rn $rn \
            sag [expr {$vdd_mv - $rn}] leakage [expr {$supply / $count}] \
            drivers [expr {$drivers / $count}] rwl_drivers $rwl_drivers]
        sim::say $script "$name at $corner_name: vgs [study::fixed $vgs 2] mV, sag [study::fixed [expr {$vdd_mv - $rn}] 2] mV, [study::fixed [expr {$supply / $count}] 3] nA per cell"
    }
}
sim::say $script "the probe column's cells differ by at most [format %.4f $spread] mV"

# Sag table of today's cell
set sag_rows {}
foreach corner $corners {
    set corner_name [dict get $corner name]
    set figures [dict get $idle today $corner_name]
    lappend sag_rows [list $corner_name [dict get $corner vdd] [dict get $corner temp] \
        {*}[lmap key {q sl rn sag vgs} {study::fixed [dict get $figures $key] 2}] \
        [study::verdict [dict get $figures vgs] $bound max]]
}
set sag_table [sim::table {Corner "VDD (V)" "Temp (C)" "V(Q) (mV)" "V(SL) (mV)" "V(rn) (mV)" "Sag (mV)" "vgs_mv (mV)" "Against 50 mV"} $sag_rows]

# Worst corner of each variant
set worst {}
foreach variant $variants {
    lassign $variant name
    set entries {}
    foreach corner $corners {
        lappend entries [list [dict get $corner name] vgs [dict get $idle $name [dict get $corner name] vgs]]
    }
    lassign [reduce::extreme idle.tcl $entries 0 greatest] value corner_name
    dict set worst $name [list $value $corner_name]
}
set remedy_rows {}
foreach variant $variants {
    lassign $variant name label
    set row [list $label]
    foreach corner $corners {
        lappend row [study::fixed [dict get $idle $name [dict get $corner name] vgs] 2]
    }
    lassign [dict get $worst $name] value corner_name
    lappend row "[study::fixed $value 2] ($corner_name)" [study::verdict $value $bound max]
    lappend remedy_rows $row
}
set remedy_table [sim::table [concat Variant [lmap corner $corners {format "%s (mV)" [dict get $corner name]}] \
    {"Worst (mV)" "Against 50 mV"}] $remedy_rows]

# RWL capacitance and the energy of the extra swings
set capacitances {}
foreach name $capacitance_names {
    set value [dict get $results capacitance $name]
    if {$value <= 0} {
        error "idle.tcl: the RWL capacitance at $name is not positive ($value fF)"
    }
    lappend capacitances $value
}
set integral 0
for {set k 1} {$k < [llength $capacitances]} {incr k} {
    set integral [expr {$integral + ([lindex $capacitances $k-1] + [lindex $capacitances $k]) / 2.0}]
}
set rwl_ff [expr {$integral / ([llength $capacitances] - 1)}]
set vdd [dict get $tt vdd]
set swing_fj [expr {$rwl_ff * $vdd * $vdd}]
set energy_fj [expr {$rows * $swing_fj}]

# Drawn area of each geometry
set areas {}
foreach variant $variants {
    lassign $variant name label mn5_w mn6_w rwl_in params
    if {$rwl_in} {
        dict set areas $name [dict get $areas today]
        continue
    }
    sim::say $script "drawing bitcell_sl for $name"
    dict set areas $name [drawn_area [file join $folder area_$name] $params]
}
if {[format %.3f [dict get $areas today]] ne "7.955"} {
    error "idle.tcl: today's cell is drawn at [format %.3f [dict get $areas today]] um2, not the 7.955 um2 of the area row"
}

# Cost of each remedy
set cost_rows {}
set candidates {}
foreach variant $variants {
    lassign $variant name label mn5_w mn6_w rwl_in
    set entries {}
    foreach corner $corners {
        lappend entries [list [dict get $corner name] leakage [dict get $idle $name [dict get $corner name] leakage]]
    }
    lassign [reduce::extreme idle.tcl $entries 0 greatest] leakage_max leakage_corner
    set geometry [expr {$rwl_in ? "today" : $name}]
    set extra [expr {$rwl_in ? $energy_fj : 0}]
    lappend cost_rows [list $label [study::fixed [dict get $areas $name] 3] \
        [study::verdict [dict get $areas $name] 8.0 max] \
        [study::fixed [dict get $idle $name tt leakage] 3] [study::fixed [dict get $idle $name tt drivers] 3] \
        "[study::fixed $leakage_max 2] ($leakage_corner)" \
        [study::fixed [dict get $results [list stack $geometry tt] stack_ua] 1] \
        [study::fixed [dict get $results [list stack $geometry ss_hot] stack_ua] 1] \
        [study::fixed $extra 0]]
    if {$name ne "today"} {
        lappend candidates [list $name [lindex [dict get $worst $name] 0] [dict get $areas $name] $extra]
    }
}
set cost_table [sim::table {Variant "Cell area (um2)" "Against 8.0 um2" "Leakage per cell at tt (nA)" "Drivers' share at tt (nA)" "Largest leakage per cell (nA)" "Stack at tt (uA)" "Stack at ss_hot (uA)" "Extra RWL energy per operation at tt (fJ)"} $cost_rows]

# Second calculation of the sag at tt
set single [dict get $results single]
if {[dict get $single q_mv] < 900 * $vdd} {
    error "idle.tcl: the single cell's Q is [dict get $single q_mv] mV, so it lost its one"
}
set single_sag [expr {1000 * $vdd - [dict get $single rn_mv]}]
set column_sag [dict get $idle today tt sag]
set allowed [expr {max(0.1 * $column_sag, 5.0)}]
set difference [expr {$column_sag - $single_sag}]
sim::say $script "sag at tt: one cell [study::fixed $single_sag 2] mV, column [study::fixed $column_sag 2] mV"
if {abs($difference) > $allowed} {
    error "idle.tcl: the sag at tt of one cell with ideal sources ([study::fixed $single_sag 2] mV) and of the column ([study::fixed $column_sag 2] mV) differ by more than [study::fixed $allowed 2] mV"
}

# Second calculation of the swing energy at tt
set rise [dict get $results rise]
if {[dict get $rise rwl_high_mv] < 990 * $vdd || [dict get $rise rwl_low_mv] > 10 * $vdd} {
    error "idle.tcl: the RWL of the rise deck did not swing fully ([dict get $rise rwl_high_mv] mV high, [dict get $rise rwl_low_mv] mV low)"
}
set rise_fj [expr {[dict get $rise rise_fc] * $vdd}]
set cycle_fj [expr {[dict get $rise cycle_fc] * $vdd}]
set ratio [expr {$rise_fj / $swing_fj}]
sim::say $script "RWL at tt: C [study::fixed $rwl_ff 2] fF, C VDD^2 [study::fixed $swing_fj 1] fJ, rise from the supply [study::fixed $rise_fj 1] fJ, ratio [study::fixed $ratio 3]"
if {$ratio < 0.8 || $ratio > 1.25} {
    error "idle.tcl: the supply energy of one RWL rise ([study::fixed $rise_fj 1] fJ) is [study::fixed $ratio 3] of C_RWL VDD^2 ([study::fixed $swing_fj 1] fJ), outside 0.8 to 1.25"
}
set check_table [sim::table {Figure "Second calculation" "This study" "Difference" "Allowed" "Result"} [list \
    [list "Read-node sag at tt (mV)" "[study::fixed $single_sag 2] (one cell, ideal sources)" \
        "[study::fixed $column_sag 2] (probe column)" [study::fixed $difference 2] \
        "[study::fixed $allowed 2] mV" agrees] \
    [list "Energy of one RWL rise at tt (fJ)" "[study::fixed $rise_fj 1] (supply charge x VDD)" \
        "[study::fixed $swing_fj 1] (C_RWL x VDD^2)" "ratio [study::fixed $ratio 2]" "0.8 to 1.25" agrees]]]

# Choice of remedy
set chosen [idle::choose $candidates $bound]
set labels {}
foreach variant $variants {
    dict set labels [lindex $variant 0] [lindex $variant 1]
}
if {$chosen eq ""} {
    set best [lindex [lsort -real -index 1 $candidates] 0]
    lassign [dict get $worst [lindex $best 0]] value corner_name
    set choice "No remedy meets 50 mV at every corner. The best is [dict get $labels [lindex $best 0]], with [study::fixed $value 2] mV at $corner_name, so the row stays at risk."
} else {
    lassign [dict get $worst $chosen] value corner_name
    set choice "The chosen remedy is [dict get $labels $chosen]. It meets 50 mV at every corner, with the largest figure [study::fixed $value 2] mV at $corner_name, and it costs the least of the remedies that meet the row, taking the cell area first and the extra energy second."
}
sim::say $script "chosen remedy: [expr {$chosen eq "" ? "none" : $chosen}]"

# What the chosen remedy asks of the rest of the design
set demands ""
if {$chosen eq "rwl_high"} {
    set figures {}
    foreach corner $corners {
        lappend figures [list [dict get $corner name] vgs [dict get $idle rwl_high [dict get $corner name] vgs]]
    }
    lassign [reduce::extreme idle.tcl $figures 0 least] smallest smallest_corner
    set leakage_corner [lindex [reduce::extreme idle.tcl [lmap corner $corners {
        list [dict get $corner name] leakage [dict get $idle rwl_high [dict get $corner name] leakage]}] 0 greatest] 1]
    set per_driver [expr {([dict get $idle rwl_high $leakage_corner rwl_drivers] \
        - [dict get $idle today $leakage_corner rwl_drivers]) / $rows}]
    set demands [join [list \
        "The remedy changes no device, and it asks this of the rest of the design:" "" \
        "- The row controller must drive every RWL_IN high in idle and drop them all at the edge that starts the SL-low phase, so that no RWL of the selected pair is high while its SL falls." \
        "- In the restore phase the controller raises every RWL_IN again, and the RWLs come back high only after DONE falls, because each RWL driver gates RWL_IN with DONE_N. The selected pair's SL should be back at VDD by then, or the cells of that pair that store a one draw current against the precharge until it is." \
        "- Each operation swings all $rows RWLs once more than today. The [expr {$rows - 2}] rows that are not read fall and rise once, and the two selected rows now fall at the SL-low edge and rise again after the read, so the extra energy at tt is $rows x C_RWL x VDD^2 = [study::fixed $energy_fj 0] fJ. The NAND output of each driver swings with its RWL, so a full cycle takes [study::fixed $cycle_fj 1] fJ from the driver's supply against the [study::fixed $swing_fj 1] fJ of C_RWL x VDD^2." \
        "- Each RWL driver with its output high leaks [study::fixed $per_driver 1] nA more than with its output low at $leakage_corner, the corner of the largest leakage." \
        "- The plain twin must keep its RWLs low in idle. Its MN5 sources are on VSS, so an RWL held high would discharge every RBL through its cells that store a one, against the precharge." \
        "- The idle bench must drive every RWL_IN high, which is the controller's idle level, with DONE_N high." "" \
        "With the remedy vgs_mv is a few mV or less (down to [study::fixed $smallest 2] mV at $smallest_corner), and leakage sets its sign. Note that sign-off fails a figure that meets a lone maximum only by being negative, unless the bench lists it in its as_printed. The idle bench must therefore list vgs_mv in its as_printed, or a negative figure at some corner will fail the row even though it meets 50 mV."] \n]
} elseif {$chosen ne ""} {
    set demands "The bitcell must be redrawn with [dict get $labels $chosen], in both variants and in the replica cells alike, and the read scheme rerun, because the stack current changes."
}

# Tables of the document
set today_tt [dict get $idle today tt]
set count [dict get $cell_counts today]
set apart [expr {$spread < 0.001 ? "by less than 0.001 mV" : "by at most [format %.3f $spread] mV"}]
sim::write_part $document idle_sag [join [list $written "" \
    "Each row gives the cell of the probe column with the largest vgs_mv and the read-node sag VDD - V(rn). The $rows cells of the probe column differ $apart in every run, so the row of the worst cell is not given. At tt the probe column draws [study::fixed [expr {[dict get $today_tt leakage] * $count}] 2] nA in all, of which the RWL and SL drivers draw [study::fixed [expr {[dict get $today_tt drivers] * $count}] 2] nA." "" \
    $sag_table] \n]
sim::write_part $document idle_remedies [join [list $written "" \
    "The largest vgs_mv of the probe column at each corner, for today's cell and each remedy:" "" \
    $remedy_table] \n]
sim::write_part $document idle_cost [join [list $written "" \
    "The area is the drawn box of bitcell_sl as layout/build.tcl prints it. The leakage is the current drawn from every source at VDD in the idle column, divided by its $count cells, and the drivers' share is that of the $rows RWL drivers and [expr {$rows / 2}] SL drivers over the same cells. In a tile each driver serves all the columns, so the drivers' share per cell is smaller there. The stack current is one read stack with RWL, Q and RBL at VDD and SL at ground. The RWL capacitance at tt is [study::fixed $rwl_ff 2] fF, the mean over RWL levels from 0 V to VDD, so each RWL swing costs C_RWL x VDD^2 = [study::fixed $swing_fj 1] fJ." "" \
    $cost_table "" $choice "" $demands] \n]
sim::write_part $document idle_check [join [list $written "" $check_table] \n]
sim::say $script "wrote the parts idle_sag, idle_remedies, idle_cost and idle_check of doc/sizing.md"
