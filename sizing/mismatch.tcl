# Mismatch samples of the read scheme

source [file join [file dirname [file normalize [info script]]] lib study.tcl]
set script mismatch

# Samples from the command line, 40 unless given
set samples [expr {[llength $argv] ? [lindex $argv 0] : 40}]
if {![string is integer -strict $samples] || $samples < 2} {
    error "mismatch.tcl: the count of samples must be a whole number of at least 2, not $samples"
}
set folder [file join $study_root build sizing mismatch$samples]
set document [file join $study_root doc sizing.md]
set provenance [sim::provenance]
set sizes [column::defaults]
set corner [sim::corner tt]

# One run for each seed
set items {}
for {set seed 1} {$seed <= $samples} {incr seed} {
    lappend items [list [file join $folder seed$seed] $corner $sizes 1 $seed]
}
sim::say $script "running $samples mismatch samples at tt"
set results [operation::run_many $items [study::jobs] $script]

# Worst margin and latest output of each sample, then over all samples
set margins {}
set windows {}
set levels {}
set seed 0
foreach result $results {
    incr seed
    lassign [dict get $result worst] worst case inverter
    lappend margins [list $seed "$case $inverter" $worst]
    lassign [dict get $result latest] latest output_case output
    lappend windows [list $seed "$output_case $output" $latest]
    lappend levels [dict get $result values level_1]
}
lassign [reduce::margin $margins] worst worst_seed worst_label
lassign [reduce::window $windows 2.8] latest latest_seed latest_label
set sorted [lsort -real [lmap entry $margins {lindex $entry 2}]]
set median [lindex $sorted [expr {[llength $sorted] / 2}]]
set mean 0.0
foreach level $levels {
    set mean [expr {$mean + $level / [llength $levels]}]
}
set spread 0.0
foreach level $levels {
    set spread [expr {$spread + ($level - $mean) ** 2 / ([llength $levels] - 1)}]
}
set sigma [expr {1000 * sqrt($spread)}]

# Table of the five worst samples and the summary
set rows {}
foreach entry [lrange [lsort -real -index 2 $margins] 0 4] {
    lassign $entry seed label value
    set result [lindex $results [expr {$seed - 1}]]
    set values [dict get $result values]
    lappend rows [list $seed [study::fixed [expr {1000 * [dict get $values level_1]}] 0] \
        [study::fixed [expr {1000 * [dict get $values trip_high_1]}] 0] \
        [study::fixed [expr {1000 * [dict get $values trip_low_1]}] 0] \
        [study::fixed [expr {1000 * [dict get $values trip_detector]}] 0] \
        "[study::fixed $value 0] ([join $label {, }])"]
}
set table [sim::table {Seed "Case 01 (mV)" "High trip (mV)" "Low trip (mV)" "Detector trip (mV)" "Worst margin (mV)"} $rows]
set part "Written by `sizing/mismatch.tcl` on $provenance, $samples samples at tt with seeds 1 to $samples.\n\n"
append part "The worst signed margin of the $samples samples is [study::fixed $worst 0] mV (seed $worst_seed, case [lindex $worst_label 0], [lindex $worst_label 1] trip), which [study::verdict $worst 80 min] the 80 mV of the row, and the median is [study::fixed $median 0] mV. "
append part "Case 01 freezes at [study::fixed [expr {1000 * $mean}] 0] mV with a standard deviation of [study::fixed $sigma 1] mV. The latest correct output of all samples comes [study::fixed $latest 3] ns after the RWL's 50% rise (seed $latest_seed, case [lindex $latest_label 0], [lindex $latest_label 1]), which [study::verdict $latest 2.0 max] the 2.0 ns row. The five worst samples:\n\n$table"
set key [expr {$samples == 400 ? "mismatch_400" : "mismatch"}]
if {$samples != 40 && $samples != 400} {
    sim::say $script "worst margin [study::fixed $worst 1] mV at seed $worst_seed, and no table is written for $samples samples"
    exit 0
}
sim::write_part $document $key $part
sim::say $script "worst margin [study::fixed $worst 1] mV at seed $worst_seed, wrote the part $key of $document"
