# Shrunk MN5 in the data cells

source [file join [file dirname [file normalize [info script]]] lib study.tcl]
set script mn5_min
set folder [file join $study_root build sizing mn5_min]
set document [file join $study_root doc sizing.md]
set provenance [sim::provenance]
set sizes [column::defaults]
set shrunk [dict merge $sizes {mn5_w 0.15}]

# Drawn and shrunk MN5 at two corners
set items {}
set labels {}
foreach name {ss_hot tt} {
    set corner [sim::corner $name]
    foreach {label trial} [list drawn $sizes shrunk $shrunk] {
        lappend items [list [file join $folder $label $name] $corner $trial 0 1]
        lappend labels [list $name $label]
    }
}
sim::say $script "running the drawn and the shrunk MN5 at ss_hot and tt"
set results [operation::run_many $items [study::jobs] $script]

# Case 01 level, outputs and delay of each run
set rows {}
foreach result $results label $labels {
    lassign $label name kind
    set values [dict get $result values]
    set wrong {}
    foreach entry [dict get $result settle] {
        lassign $entry case output time
        if {$time eq "never"} {
            lappend wrong "$output of $case"
        }
    }
    lassign [dict get $result worst] worst case inverter
    lassign [dict get $result latest] latest
    lappend rows [list $name [expr {$kind eq "drawn" ? "0.80 (drawn)" : "0.15"}] \
        [study::fixed [expr {1000 * [dict get $values level_1]}] 0] \
        [study::fixed [expr {1000 * [dict get $values trip_high_1]}] 0] \
        [expr {[llength $wrong] ? [join $wrong ", "] : "none"}] \
        [study::fixed $latest 3] "[study::fixed $worst 0] ($case, $inverter)"]
}
set table [sim::table {Corner "MN5 W (um)" "Case 01 (mV)" "High trip (mV)" "Never-correct outputs" "Latest output (ns)" "Worst margin (mV)"} $rows]
set part "Written by `sizing/mn5_min.tcl` on $provenance.\n\n$table\n\n"
set shrunk_ss [lindex $results 1]
lassign [dict get $shrunk_ss latest] latest
lassign [dict get $shrunk_ss worst] worst
set delay_fails [expr {$latest > 2.0}]
set margin_fails [expr {$worst < 80}]
append part "With MN5 at 0.15 um in the data cells only, the replica freezes the RBLs at its own time. At ss_hot the latest output then comes [study::fixed $latest 3] ns after the RWL's 50% rise, so `output_delay` [expr {$delay_fails ? "fails" : "still passes"}], and the worst margin is [study::fixed $worst 0] mV, so `sense_margin` [expr {$margin_fails ? "fails" : "still passes"}]. "
append part [expr {$delay_fails && $margin_fails ? "The fault is catchable on both rows." : "The fault is not catchable on every row, and each row that passes is a listed miss of its fault entry."}]
sim::write_part $document mn5_min $part
sim::say $script "wrote the part mn5_min of $document"
