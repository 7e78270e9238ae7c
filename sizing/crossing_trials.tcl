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
set trials {
    {narrow_low_pfet "low-trip inverter's pfet 0.5 to 0.3 um, to lower the low trip" {low {0.3 0.13 1 24.0 0.13 1 1 8}}}
    {faster_replica "replica capacitor scale 0.7 to 0.6, to freeze case 01 higher" {rep_cap_scale 0.6}}
    {both "both changes above" {low {0.3 0.13 1 24.0 0.13 1 1 8} rep_cap_scale 0.6}}
}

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

# Worst margin over the locked corners and at each crossing, per trial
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
        lappend row "[study::fixed $margin 0] ($case, $inverter)"
    }
    lappend rows $row
    sim::say $script "$name: worst locked [study::fixed $worst 0] mV at $worst_corner, crossings [lrange $row 3 end]"
}
set table [sim::table {Trial Change "Worst over the seven corners (mV)" "ss_cold (mV)" "ff_hot_low (mV)"} $rows]
sim::write_part $document crossing_trials "Written by `sizing/crossing_trials.tcl` on $provenance.\n\n$table"
sim::say $script "wrote the part crossing_trials of $document"
