# Compute bench against the sizing study at tt

source [file join [file dirname [file normalize [info script]]] lib study.tcl]
source [file join $study_root sizing lib bench_check.tcl]
set script bench_check
set folder [file join $study_root build sizing bench_check]
set document [file join $study_root doc budget.md]
set provenance [sim::provenance doc/budget.md]

try {
    if {[llength $argv] != 1} {
        error "usage: tclsh sizing/bench_check.tcl BENCH_RUN_FOLDER"
    }
    set bench_folder [file normalize [lindex $argv 0]]

    # Figures of the compute bench's run at tt
    set bench [bench_check::read_columns [file join $bench_folder columns.txt]]
    sim::say $script "read [dict size $bench] columns from $bench_folder"

    # The study's operation at tt with the drawn SL and every column full
    set sizes [dict merge [column::defaults] {sl_model drawn full_columns 16}]
    set corner [sim::corner tt]
    sim::say $script "running the study's operation at tt"
    set result [lindex [operation::run_many [list [list [file join $folder tt] $corner $sizes 0 1]] 1 $script] 0]
    set study [bench_check::study_columns $result $sizes]

    # Compare and write the table
    set rows [bench_check::compare $study $bench]
    foreach row $rows {
        sim::say $script [join $row {, }]
    }
    set shown $bench_folder
    if {[string first $study_root/ $bench_folder] == 0} {
        set shown [string range $bench_folder [string length $study_root/] end]
    }
    set part "Written by `sizing/bench_check.tcl` on $provenance, from the compute bench's run at tt in `$shown`.\n\n"
    append part [sim::table {Figure "Sizing study (read path)" "compute bench (extracted tile)" Difference Bound} $rows]
    sim::write_part $document bench_check $part
    sim::say $script "wrote the comparison into $document"
} on error {message} {
    puts stderr "bench_check: $message"
    exit 1
}
