# Trials of the read scheme at the two crossings

source [file join [file dirname [file normalize [info script]]] lib study.tcl]
set script crossing_trials
set folder [file join $study_root build sizing crossing_trials]
set document [file join $study_root doc sizing.md]
set provenance [sim::provenance]
set sizes [column::defaults]
set corners [concat [sim::corners] [list [sim::corner ss_cold] [sim::corner ff_hot_low]]]
set locked [llength [sim::corners]]

# Each trial is {name change overrides}
# The drawn replica capacitor is the longest that fits the replica column,
# so the trial of a faster replica shortens it.
set low [dict get $sizes low]
set narrow_low [lreplace $low 0 0 0.3]
set load_w [dict get $sizes replica_load_w]
set short_l 3.18
set trials [list \
    [list narrow_low_pfet "low-trip inverter's pfet [lindex $low 0] to [lindex $narrow_low 0] um, to lower the low trip" \
        [list low $narrow_low]] \
    [list faster_replica "replica load capacitors $load_w/[dict get $sizes replica_load_l] to $load_w/$short_l um, to freeze case 01 higher" \
        [list replica_load_l $short_l]] \
    [list both "both changes above" [list low $narrow_low replica_load_l $short_l]]]

set items {}
foreach trial $trials {
    lassign $trial name change overrides
    foreach corner $corners {
        lappend items [list [file join $folder $name [dict get $corner name]] $corner \
            [dict merge $sizes $overrides] 0 1]
    }
}
sim::say $script "running [llength $trials] trials at [llength $corners] corners"
set results [operation::run_many $items [study::jobs] $script]

# Margins and latest outputs of each trial
set rows {}
set index 0
foreach trial $trials {
    lassign $trial name change overrides
    set per_corner [lrange $results $index [expr {$index + [llength $corners] - 1}]]
    incr index [llength $corners]
    set entries {}
    foreach result [lrange $per_corner 0 $locked-1] corner [lrange $corners 0 $locked-1] {
        lassign [dict get $result worst] worst case inverter
        lappend entries [list [dict get $corner name] "$case, $inverter" $worst]
    }
    lassign [reduce::margin $entries] worst worst_corner worst_label
    set row [list $name $change "[study::fixed $worst 0] ($worst_corner, $worst_label)"]
    foreach result [lrange $per_corner $locked end] {
        lassign [dict get $result worst] margin case inverter
        lassign [dict get $result latest] latest output_case output
        lappend row "[study::fixed $margin 0] ($case, $inverter)" "[study::fixed $latest 3] ($output_case, $output)"
    }
    lappend rows $row
    sim::say $script "$name: worst locked [study::fixed $worst 0] mV at $worst_corner, crossings [lrange $row 3 end]"
}
set headings [list Trial Change "Worst over the $locked locked corners (mV)"]
foreach corner [lrange $corners $locked end] {
    lappend headings "[dict get $corner name] (mV)" "[dict get $corner name] latest output (ns)"
}
set table [sim::table $headings $rows]
sim::write_part $document crossing_trials "Written by `sizing/crossing_trials.tcl` on $provenance.\n\n$table"
sim::say $script "wrote the part crossing_trials of $document"
